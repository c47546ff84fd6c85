* core: master frequency at code 14
* ============================================================================
* core.sp
* Master frequency of the core at code 14
* ============================================================================
.include ../cells/bias.spice
.include ../cells/comparator.spice
.param vdd=1.2

* ---------------------------------------------------------------- supplies, bias
vdd   vdd   0     {vdd}
vss   vss   0     0
iref  ibias vss   10u
rref  ibias vss   10meg
* pad and line of the bias pin
cpad  ibias vss   1p
ven   en    0     {vdd}
* master enabled at 1 us, through the logic's output resistance
vosc  oscg  0     pwl(0 0 1u 0 1.001u {vdd})
rosc  oscg  osc_en 100
xbias ibias en osc_en vbn vbn_m vcn vcp vcm vdd vss bias

* ---------------------------------------------------------------- code 14, through buffers
vb4   l4    0     0
vb3   l3    0     {vdd}
vb2   l2    0     {vdd}
vb1   l1    0     {vdd}
vb0   l0    0     0
xd4   b4    l4    vdd vss sg13g2_buf_4
xd3   b3    l3    vdd vss sg13g2_buf_4
xd2   b2    l2    vdd vss sg13g2_buf_4
xd1   b1    l1    vdd vss sg13g2_buf_4
xd0   b0    l0    vdd vss sg13g2_buf_4

* ---------------------------------------------------------------- core and its neighbours
* The load gates of V3 follow those of V1, whose units match.
xcore v1p v1n v3p v3n x2p x2n vcmfb1 vcmfb1 ap an b4 b3 b2 b1 b0
+ osc_en vbn vbn_m vcn vcp vcm vdd vss core
* terminations of V1 and V3, 1/G differential as a terminating unit gives
* V3 returns to a reference at vdd/2 in place of the ladder's CMFB there. No
* termination returns to vcm, which is too weak a line to take their current.
xr1p  v1p   v1m   vss rppd w=1u l=38u b=0
xr1n  v1n   v1m   vss rppd w=1u l=38u b=0
xr3p  v3p   vt    vss rppd w=1u l=38u b=0
xr3n  v3n   vt    vss rppd w=1u l=38u b=0
vt    vt    0     {vdd/2}
xcomp ap an osc osc_en vbn_m vdd vss comparator
cosc  osc   vss   10f

.save v(ap) v(an)
.tran 1n 7u 0 2n

.control
set num_threads=1
run
* four periods once the amplitude has settled
let va = v(ap) - v(an)
meas tran tfirst when va=0 rise=1 td=2.5u
meas tran tlast when va=0 rise=5 td=2.5u
let freq = 4/(tlast - tfirst)/1e6
echo master_mhz = $&freq
.endc
.end
