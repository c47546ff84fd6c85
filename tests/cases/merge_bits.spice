* merge_bits.spice: bit nodes of a small array, known join
.subckt bits p n b0 b1 en vss
X0 p u0 cap_cmim l=9u w=9u
X1 u0 b0 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u pre_layout=0
X2 p u1 cap_cmim l=9u w=9u
X3 u1 b1 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u pre_layout=0
X4 p u2 cap_cmim l=9u w=9u
X5 vss b1 u2 vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u pre_layout=0
X6 n u3 cap_cmim l=9u w=9u
X7 u3 b1 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u pre_layout=0
X8 n u4 cap_cmim l=9u w=9u
X9 u4 b1 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u pre_layout=0
X10 p d0 cap_cmim l=9u w=9u
X11 d0 en vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u pre_layout=0
X12 p d1 cap_cmim l=9u w=9u
X13 d1 b1 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u pre_layout=0
X14 d1 n vss rppd l=2u w=1u b=0
X15 p d2 cap_cmim l=9u w=9u
X16 d2 b1 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u pre_layout=0
X17 d2 b1 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.5u pre_layout=0
Cw0 u1 u2 3e-16
Cw1 u1 vss 2e-15
Cw2 u2 vss 1e-15
Cw3 u0 u1 4e-16
Cw4 p n 5e-15
.ends bits
