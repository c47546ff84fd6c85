* array_small.spice: one side pair of a small array beside another
.subckt small p n q b0 b1 en vdd vss
X0 p u0 cap_cmim l=9u w=9u
X1 u0 b0 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u
X2 n u1 cap_cmim l=9u w=9u
X3 u1 b0 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u
X4 p u2 cap_cmim l=9u w=9u
X5 u2 b1 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u
X6 q u3 cap_cmim l=9u w=9u
X7 u3 b1 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u
X8 p d0 cap_cmim l=9u w=9u
X9 d0 en vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u
X10 p n cap_cmim l=9u w=9u
X11 p vdd vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u
Cw0 u0 vss 2e-15
Cw1 p n 1e-15
.ends small
