* offset: differential output offset of the ladder, input at vcm
* ============================================================================
* offset.sp
* Untrimmed output offset at the reset code
* ============================================================================
.include ../cells/ladder.spice
.param vdd=1.2

* ---------------------------------------------------------------- supplies, source
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias vss 10u
rref ibias vss 10meg
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
vosc osc_en 0 0
vin_cm icm 0 0.6
rsp inp icm 1k
rsn inn icm 1k
cpp outp vss 0.5p
cpn outn vss 0.5p

* ---------------------------------------------------------------- code 14, through buffers
vhi lhi 0 {vdd}
vlo llo 0 0
xd4 b4 llo vdd vss sg13g2_buf_4
xd3 b3 lhi vdd vss sg13g2_buf_4
xd2 b2 lhi vdd vss sg13g2_buf_4
xd1 b1 lhi vdd vss sg13g2_buf_4
xd0 b0 llo vdd vss sg13g2_buf_4

xbias ibias en osc_en vbn vbn_m vcn vcp vcm vdd vss bias
xladder inp inn outp outn b4 b3 b2 b1 b0 osc_en ap an vbn vbn_m vcn vcp vcm vdd vss ladder

.control
set num_threads=1
* Settle from power-up instead of an operating point, because Newton and its
* stepping do not converge on the whole ladder.
tran 20n 24u 0 100n uic
let vout = v(outp) - v(outn)
meas tran out_avg avg vout from=20u to=24u
meas tran out_early avg vout from=16u to=20u
meas tran cm_avg avg v(outp) from=20u to=24u
let out_mv = 1000 * out_avg
let drift_mv = 1000 * (out_avg - out_early)
let cm_v = cm_avg
print out_mv drift_mv cm_v
.endc
.end
