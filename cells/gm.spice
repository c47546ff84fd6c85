* ============================================================================
* gm.spice
* Degenerated differential transconductor with regulated cascodes
* ============================================================================
* G = 1/(2 (rs + 1/gm)) = 50 uS, current out of outp per volt of inp - inn
.subckt gm inp inn outp outn vcmfb vbn vcn vcp vdd vss
* vcn is left unconnected, because the regulated cascodes set their own gates.

* input pair, 15 uA a side
* Sources as drawn, two 2-finger halves about the centre with sources outside.
xm1  d1   inp  s1   vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=6.8p pd=21.5u ps=42.7u
xm2  d2   inn  s2   vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=6.8p pd=21.5u ps=42.7u

* degeneration, 5.8 kohm a side
xr1  s1   tail vss  rppd w=1u l=22u b=0
xr2  s2   tail vss  rppd w=1u l=22u b=0

* tail, 30 fingers of the 2/1 reference device
xm5  tail vbn  vss  vss sg13_lv_nmos w=60u l=1u ng=30 ad=10.2p as=10.9p pd=70u ps=99u

* NMOS cascodes
xm3  outn g1   d1   vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.2p pd=21.5u ps=32u
xm4  outp g2   d2   vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.2p pd=21.5u ps=32u

* Regulate each NMOS cascode, because a cascode alone gives about 45 dB.
* The booster sits on the pair source, so the pair keeps Vds = Vgs(xa) at every corner.
xa1  g1   d1   s1   vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.2p pd=21.5u ps=32u
xa2  g2   d2   s2   vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.2p pd=21.5u ps=32u
* Booster current 1.2 uA, so the pair keeps 0.13 V at ff, 70 C and 1.14 V, and
* the faster booster cuts the unit's excess phase at the edge.
xx1  g1   vcmfb a1  vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
xx2  g2   vcmfb a2  vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u

* PMOS loads, small gates keep the CMFB pole high
* Degeneration of 20 um leaves the loads their headroom at 1.14 V and 70 C.
xr3  vdd  a1   vss  rppd w=1u l=20u b=0
xr4  vdd  a2   vss  rppd w=1u l=20u b=0
xm7  b1   vcmfb a1  vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.5p as=2.7p pd=8.8u ps=10.7u
xm8  b2   vcmfb a2  vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.5p as=2.7p pd=8.8u ps=10.7u

* PMOS cascodes
xm9  outn vcp  b1   vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.2p pd=21.5u ps=32u
xm10 outp vcp  b2   vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.2p pd=21.5u ps=32u
.ends gm
