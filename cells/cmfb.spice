* ============================================================================
* cmfb.spice
* Common-mode sense amplifier driving the PMOS load gates
* ============================================================================
.subckt cmfb outp outn vcm vcmfb vbn vdd vss

* tails, 2 uA each
xt1  ta   vbn  vss  vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.8u ps=7.4u
xt2  tb   vbn  vss  vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.8u ps=7.4u

* sense pairs, gates only on the node
* Keep L = 5 um, because a stronger sense lifts the loop above the load-gate pole.
xs1  vdd   outp ta  vss sg13_lv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
xs2  vcmfb vcm  ta  vss sg13_lv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
xs3  vdd   outn tb  vss sg13_lv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
xs4  vcmfb vcm  tb  vss sg13_lv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u

* fixed share of the mirror current, 1.5 uA
xf   vcmfb vbn  vss vss sg13_lv_nmos w=3u l=1u ng=1 ad=1.0p as=1.0p pd=6.7u ps=6.7u

* replica of one load at a quarter of its current
xrd  vdd  ad   vss  rppd w=1u l=75u b=0
xd   vcmfb vcmfb ad vdd sg13_lv_pmos w=2.2u l=0.5u ng=1 ad=0.75p as=0.75p pd=5.1u ps=5.1u
.ends cmfb
