* merge_garbled.spice: a transistor line cut short
.subckt small a b g vss
X0 a g m vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X1 m g sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.8u w=1u l=0.5u pre_layout=0
Cw0 a b 1.5e-15
.ends small
