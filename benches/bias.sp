* ============================================================================
* bias.sp
* Bias start-up from the enable edge
* ============================================================================

* supplies, enable edge at 2 us
vdd   vdd   0     {vdd}
ven   en    0     pwl(0 0 2u 0 2.002u {vdd})
vosc  osc   0     {vdd}
iib   ibias 0     10u
rib   ibias 0     10meg

xb    ibias en osc vbn vbn_m vcn vcp vcm vdd 0 bias

* line loads of fifteen units and seven CMFB amplifiers, estimated
cvbn  vbn   0     3p
cvbm  vbn_m 0     0.8p
cvcp  vcp   0     3p
cvcn  vcn   0     0.2p
cvcm  vcm   0     0.3p

.control
set num_threads=1
tran 5n 30u
let vbnoff = v(vbn)[5]
let vcmoff = v(vcm)[5]
let vcpoff = v(vcp)[5]
echo lines with en low: vbn $&vbnoff V, vcm $&vcmoff V, vcp $&vcpoff V
let n = length(time)
let vbnf = v(vbn)[n-1]
let vcmf = v(vcm)[n-1]
let vcpf = v(vcp)[n-1]
let vbmf = v(vbn_m)[n-1]
echo settled: vcp $&vcpf V, vbn_m $&vbmf V
let lo = 0.99*vbnf
let hi = 1.01*vbnf
let k = n - 1
let tset = -1
while k > 0
  if v(vbn)[k] > hi
    let tset = time[k]
    break
  end
  if v(vbn)[k] < lo
    let tset = time[k]
    break
  end
  let k = k - 1
end
if tset > 2e-6
  let start = (tset - 2e-6)*1e6
  echo start_us = $&start
else
  echo vbn never left its final band
end
echo vcm_v = $&vcmf
echo vbn_v = $&vbnf
.endc
.end
