* inner_small.spice, a small flat extraction for the inner wiring measurement
.subckt core inp inn vss vdd
X0 xg1_d1 inp xg1_s1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X1 xg1_d2 inn xg1_s2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X2 xg1_g1 xg1_d1 xg1_s1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X3 xg1_g2 xg1_d2 xg1_s2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X4 xg1_b1 vdd xg1_a1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X5 xg1_b2 vdd xg1_a2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X6 vss inp xg1_tail vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X7 xg2_d1 inp xg2_s1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X8 xg2_d2 inn xg2_s2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X9 xg2_g1 xg2_d1 xg2_s1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X10 xg2_g2 xg2_d2 xg2_s2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X11 xg2_b1 vdd xg2_a1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X12 xg2_b2 vdd xg2_a2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X13 vss inp xg2_tail vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X14 xg1_s1 net_7_1 vss rppd l=11u w=1u b=0
X15 net_7_1 xg1_tail vss rppd l=11u w=1u b=0
X16 xcm1_ta inp vss vss sg13_lv_nmos w=1u l=5u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X17 xcm1_tb inn vss vss sg13_lv_nmos w=1u l=5u ng=1 ad=0.1p as=0.1p pd=1u ps=1u
X18 vdd net_9_2 vss rppd l=25u w=1u b=0
X19 net_9_2 xcm1_ad vss rppd l=25u w=1u b=0
* xg1: 1.0 + 2.0 (between two inner nets, once) + 0.5 (midpoint) = 3.5 fF
Cw0 xg1_d1 vss 1f
Cw1 xg1_d1 xg1_s1 2.0e-15
Cw2 net_7_1 vss 0.5f
* xg2: 4.0 + 3.5 = 7.5 fF
Cw3 xg2_g1 vdd 4f
Cw4 xg2_a2 inp 3.5e-15
* xcm1: 1.25 + 0.25 (replica midpoint) = 1.5 fF
Cw5 xcm1_ta vss 1.25f
Cw6 net_9_2 vss 250a
* between ports only, counted nowhere
Cw7 inp inn 9f
.ends core
