* merge_small.spice: fingers of a small extraction, known merge
.subckt small a b g vss vdd
X0 a g m vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X1 m g a vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.8u w=1u l=0.5u pre_layout=0
X2 b g m vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X3 a g m vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=1u pre_layout=0
X5 a vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.5u pre_layout=0
X6 vss vss cap_cmim l=5u w=5u
X7 a b cap_cmim l=5u w=5u
X8 a b vss rppd l=2u w=1u b=0
Cw0 a b 1.5e-15
Cw1 m vss 2e-16
.ends small
