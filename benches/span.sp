* span: filter edge at code 0 and code 31
* ============================================================================
* span.sp
* Tuning span of the ladder, and its largest switches
* ============================================================================
.include ../cells/ladder.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* ---------------------------------------------------------------- supplies, source
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias vss 10u
rref ibias vss 10meg
ven en 0 {vdd}
vosc osc_en 0 0
vin_cm icm 0 0.6
vsp srcp icm dc 0 ac 0.5
vsn srcn icm dc 0 ac -0.5
rsp inp srcp 1k
rsn inn srcn 1k
cpp outp vss 0.5p
cpn outn vss 0.5p

* ---------------------------------------------------------------- code, through buffers
vcode lcode 0 0
xd4 b4 lcode vdd vss sg13g2_buf_4
xd3 b3 lcode vdd vss sg13g2_buf_4
xd2 b2 lcode vdd vss sg13g2_buf_4
xd1 b1 lcode vdd vss sg13g2_buf_4
xd0 b0 lcode vdd vss sg13g2_buf_4

xbias ibias en osc_en vbn vbn_m vcn vcp vcm vdd vss bias
xladder inp inn outp outn b4 b3 b2 b1 b0 osc_en ap an vbn vbn_m vcn vcp vcm vdd vss ladder

* ---------------------------------------------------------------- largest switches, replicas
* C3 bit 4 shunt switch and C2 bit 4 series switch, as sized in the arrays
vrsd rsd 0 1m
xrs rsd vdd 0 0 sg13_lv_nmos w={13u*32*0.02*6.05} l=0.13u ng=8 ad={13u*32*0.02*6.05*0.19u} as={13u*32*0.02*6.05*0.23u} pd=55u ps=66u
vrcm rcm 0 0.6
vrsr rsr rcm 1m
xrr rsr vdd rcm 0 sg13_lv_nmos w={55u*32*0.02*1.28} l=0.5u ng=8 ad={55u*32*0.02*1.28*0.19u} as={55u*32*0.02*1.28*0.23u} pd=48u ps=59u

.control
set num_threads=1
op
let vddv = v(vdd)
set vddvalue = $&vddv
let ron_shunt_ohm = 1m / abs(i(vrsd))
let ron_series_ohm = 1m / abs(i(vrsr))
print ron_shunt_ohm ron_series_ohm
ac dec 200 50k 20meg
let gain0 = db(v(outp) - v(outn))
meas ac ref0 find gain0 at=100k
let line0 = ref0 - 0.3
meas ac edge0 when gain0=line0 fall=last
set edge0value = $&edge0
alter vcode dc = $vddvalue
ac dec 200 50k 20meg
let gain31 = db(v(outp) - v(outn))
meas ac ref31 find gain31 at=100k
let line31 = ref31 - 0.3
meas ac edge31 when gain31=line31 fall=last
let edge0_mhz = $edge0value / 1e6
let edge31_mhz = edge31 / 1e6
let ratio = $edge0value / edge31
print edge0_mhz edge31_mhz ratio
.endc
.end
