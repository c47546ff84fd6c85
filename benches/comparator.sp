* ============================================================================
* comparator.sp
* Comparator delay, duty, hysteresis, current and input capacitance
* ============================================================================

* supplies, one per comparator so each current reads alone
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}

* bias line as the bias block makes it
ibias vddb bias 1u
rbias vddb bias 100meg
xmbias bias bias 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* enable from the logic, low for the first 2 us
ven en 0 pwl(0 0 2u 0 2.002u {vdd})

* master node model: 1 Mohm to vcm, 3 pF to ground, the sine coupled by 3 pF
* The drive reaches each node halved, 30 mV peak, through 1 Mohm and 6 pF.
vcm cm 0 0.6
vsp sp 0 sin(0 60m 2meg)
vsn sn 0 sin(0 -60m 2meg)
rnp cm inp 1meg
rnn cm inn 1meg
cnp inp 0 3p
cnn inn 0 3p
ccp sp inp 3p
ccn sn inn 3p

xdut inp inn out en bias vdd 0 comparator
* logic input and its wire
cwout out 0 10f
aout [out] [dout] logic_in
.model logic_in adc_bridge(in_low=0.5 in_high=0.7)

* slow differential ramp for the hysteresis, 2 mV/us, through the node model
vrp rp 0 pwl(0 0.585 2.5u 0.585 17.5u 0.615 32.5u 0.585)
vrn rn 0 pwl(0 0.615 2.5u 0.615 17.5u 0.585 32.5u 0.615)
rrp rp rinp 1meg
rrn rn rinn 1meg
crp rinp 0 3p
crn rinn 0 3p
xramp rinp rinn rout en bias vddr 0 comparator
crout rout 0 10f
arout [rout] [drout] logic_in

* input capacitance in AC, both output states
vcp cinp 0 dc 0.6 ac 1
vcn cinn 0 dc 0.63
xcin cinp cinn cout vddc bias vddc 0 comparator
ccout cout 0 10f

.control
set num_threads=1
* a failed measure keeps its old value, so every one starts at zero
foreach m ioff ion tin1 tout1 tin8 tout8 tr1 tf1 tr2 trise tfall tup tdn
  let $m = 0
end
tran 0.1n 34u 0 1n
meas tran vsup find v(vdd) at=1u
let vhalf = vsup/2
let vlo = vsup*0.1
let vhi = vsup*0.9

* current, en low then on over eight periods
meas tran ioff avg i(vdd) from=1u to=2u
meas tran ion avg i(vdd) from=6u to=10u

* delay, first and eighth rising crossing after 6 us
meas tran tin1 when v(inp)=v(inn) rise=1 td=6u
meas tran tout1 when v(out)=$&vhalf rise=1 td=$&tin1
meas tran tin8 when v(inp)=v(inn) rise=8 td=6u
meas tran tout8 when v(out)=$&vhalf rise=1 td=$&tin8

* duty and edges
meas tran tr1 when v(out)=$&vhalf rise=1 td=6u
meas tran tf1 when v(out)=$&vhalf fall=1 td=$&tr1
meas tran tr2 when v(out)=$&vhalf rise=1 td=$&tf1
meas tran trise trig v(out) val=$&vlo rise=1 td=6u targ v(out) val=$&vhi rise=1 td=6u
meas tran tfall trig v(out) val=$&vhi fall=1 td=6u targ v(out) val=$&vlo fall=1 td=6u

* hysteresis from the ramp
let vdr = v(rinp)-v(rinn)
meas tran tup when v(rout)=$&vhalf rise=1 td=2.5u
meas tran tdn when v(rout)=$&vhalf fall=1 td=17.5u
meas tran vup find vdr at=$&tup
meas tran vdn find vdr at=$&tdn

if ( (ioff eq 0) or (ion eq 0) or (tin1 eq 0) or (tout1 eq 0) or (tin8 eq 0) or (tout8 eq 0) )
  echo "comparator: a current or delay measure failed"
  quit 1
end
if ( (tr1 eq 0) or (tf1 eq 0) or (tr2 eq 0) or (trise eq 0) or (tfall eq 0) )
  echo "comparator: a duty or edge measure failed"
  quit 1
end
if ( (tup eq 0) or (tdn eq 0) )
  echo "comparator: a hysteresis measure failed"
  quit 1
end

let delay_ns = (tout8-tin8)*1e9
let delay_drift_ns = ((tout8-tin8)-(tout1-tin1))*1e9
let duty_pct = (tf1-tr1)/(tr2-tr1)*100
let rise_ns = trise*1e9
let fall_ns = tfall*1e9
let hyst_mv = (vup-vdn)*1e3
let idd_on_ua = -ion*1e6
let idd_off_ua = -ioff*1e6

echo "delay_ns = $&delay_ns"
echo "delay_drift_ns = $&delay_drift_ns"
echo "duty_pct = $&duty_pct"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "hyst_mv = $&hyst_mv"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"

* input capacitance at 2 MHz, output low then high
ac lin 1 2meg 2meg
let cin_low = abs(imag(vcp#branch))/(2*pi*2e6)*1e15
set cin_low = "$&cin_low"
alter vcn dc=0.57
ac lin 1 2meg 2meg
let cin_high = abs(imag(vcp#branch))/(2*pi*2e6)*1e15
let cin_low = $cin_low
let cin_ff = (cin_low+cin_high+abs(cin_low-cin_high))/2
echo "cin_ff = $&cin_ff"
.endc
.end
