* mismatch: master frequency over the L2 section resonance
* ============================================================================
* mismatch.sp
* Master-to-section frequency ratio of the core
* ============================================================================
.param vdd=1.2

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias vss 10u
rref ibias vss 10meg
ven en 0 {vdd}
vosc oscg 0 pwl(0 0 0.2u 0 0.201u {vdd})
rosc oscg osc_en 100

* ---------------------------------------------------------------- code 14, through buffers
vhi lhi 0 {vdd}
vlo llo 0 0
xd4 b4 llo vdd vss sg13g2_buf_4
xd3 b3 lhi vdd vss sg13g2_buf_4
xd2 b2 lhi vdd vss sg13g2_buf_4
xd1 b1 lhi vdd vss sg13g2_buf_4
xd0 b0 llo vdd vss sg13g2_buf_4

* ---------------------------------------------------------------- section drive
* V3 held at AC ground, V1 driven by a differential test current
vv3p v3p 0 0.6
vv3n v3n 0 0.6
iinj v1n v1p dc 0 ac 1u

xbias ibias en osc_en vbn vbn_m vcn vcp vcm vdd vss bias
xcore v1p v1n v3p v3n x2p x2n vcmfb1 vcmfb1 ap an b4 b3 b2 b1 b0
+ osc_en vbn vbn_m vcn vcp vcm vdd vss core
xcomp ap an osc osc_en vbn_m vdd vss comparator
cosc osc vss 10f

.save v(v1p) v(v1n) v(ap) v(an)
.control
set num_threads=1

* ---------------------------------------------------------------- operating point
* Neither gmin nor source stepping converges for most samples, so every operating
* point below is the end of a 20 us transient from power-up. The master's nodes
* settle to within 10 uV there. The section has no termination in this bench, so
* its barely damped differential mode can still ring by a few mV after 20 us.
optran 0 0 0 50n 20u 0

* ---------------------------------------------------------------- section
ac lin 2001 1.5meg 3.5meg
let phase = ph(v(v1p) - v(v1n))
meas ac fsection when phase=0 fall=1
set fsectionvalue = $&fsection

* ---------------------------------------------------------------- master
* Rise 12 falls near 6.4 us at code 14, so 7.6 us leaves a figure for a master
* up to 15 percent slower than nominal.
tran 1n 7.6u 0 2n
meas tran start_ap find v(ap) at=0
meas tran start_an find v(an) at=0
meas tran held_ap find v(ap) at=0.19u
meas tran held_an find v(an) at=0.19u
let drift_uv = 1e6 * max(abs(held_ap - start_ap), abs(held_an - start_an))
let master = v(ap) - v(an)
meas tran first when master=0 rise=4
meas tran last when master=0 rise=12
let fmaster = 8 / (last - first)
let ratio = fmaster / $fsectionvalue
let fmaster_mhz = fmaster / 1e6
let fsection_mhz = $fsectionvalue / 1e6
if drift_uv lt 20
  print drift_uv fmaster_mhz fsection_mhz ratio
else
  echo "Error: the master's operating point was still drifting when osc_en rose"
  print drift_uv
end
.endc
.end
