* ============================================================================
* cmfb.sp
* Common-mode loop gain at nodes V1 and X2
* ============================================================================
.param code=0
.param bit='code > 0 ? 1 : 0'

* supplies and bias, 10 uA through a real source
vdd   vdd   0     {vdd}
ven   en    0     {vdd}
vosc  osc   0     0
iib   ibias 0     10u
rib   ibias 0     10meg
xb    ibias en osc vbn vbn_m vcn vcp vcm vdd 0 bias

* code bits, all low or all high
vb    bit   0     {vdd*bit}

* load units hold their outputs at vcm
ehold hold  0     vcm 0 1
vfbl  fbl   0     0.55

* ---------------------------------------------------------------- node V1
* three units drive the node, two take it as input
xv1   vcm vcm v1p v1n v1fb vbn vcn vcp vdd 0 gm
xv2   vcm vcm v1p v1n v1fb vbn vcn vcp vdd 0 gm
xv3   vcm vcm v1p v1n v1fb vbn vcn vcp vdd 0 gm
xv4   v1p v1n hold hold fbl vbn vcn vcp vdd 0 gm
xv5   v1p v1n hold hold fbl vbn vcn vcp vdd 0 gm
xva   v1p v1n bit bit bit bit bit 0 cap_array cu=72.2f cf=2.166p cg=0.866p
xvcp  hold v1p bit bit bit bit bit 0 cap_series cu=25.6f cf=0.9216p
xvcn  hold v1n bit bit bit bit bit 0 cap_series cu=25.6f cf=0.9216p

* common-mode injection in front of the sense gates
vv1p  v1sp  v1p   dc 0 ac 1
vv1n  v1sn  v1n   dc 0 ac 1
xvcm  v1sp v1sn vcm v1fb vbn vdd 0 cmfb

* ---------------------------------------------------------------- node X2
xx1   vcm vcm x2p x2n x2fb vbn vcn vcp vdd 0 gm
xx2   vcm vcm x2p x2n x2fb vbn vcn vcp vdd 0 gm
xx3   x2p x2n hold hold fbl vbn vcn vcp vdd 0 gm
xx4   x2p x2n hold hold fbl vbn vcn vcp vdd 0 gm
xxa   x2p x2n bit bit bit bit bit 0 cap_array cu=59f cf=1.77p cg=0.708p

vx2p  x2sp  x2p   dc 0 ac 1
vx2n  x2sn  x2n   dc 0 ac 1
xxcm  x2sp x2sn vcm x2fb vbn vdd 0 cmfb

.control
set num_threads=1
let pmmin = 1000
let ugfmax = 0
foreach c 0 31
  alterparam code = $c
  reset
  ac dec 40 1k 1g
  foreach n v1 x2
    let t = -(v({$n}p)+v({$n}n))/(v({$n}sp)+v({$n}sn))
    let tm = mag(t)
    let tp = 180/pi*cph(t)
    let fu = -1
    let ph = 0
    let k = 1
    let npts = length(tm)
    while k < npts
      if tm[k] < 1
        if tm[k-1] >= 1
          let r = (ln(tm[k-1]))/(ln(tm[k-1]) - ln(tm[k]))
          let fu = real(frequency[k-1]) * exp(r*ln(real(frequency[k])/real(frequency[k-1])))
          let ph = tp[k-1] + r*(tp[k] - tp[k-1])
          break
        end
      end
      let k = k + 1
    end
    if fu < 0
      echo loop gain of $n at code $c never crosses unity
      let pm = -1000
      let fmhz = 0
    else
      let pm = 180 + ph
      let fmhz = fu/1e6
      echo node $n code $c: phase margin $&pm deg at $&fmhz MHz
    end
    if pm < pmmin
      let pmmin = pm
    end
    if fmhz > ugfmax
      let ugfmax = fmhz
    end
  end
end
echo pm_deg = $&pmmin
echo ugf_mhz = $&ugfmax
.endc
.end
