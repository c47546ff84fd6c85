* fold_small.spice: couplings of a small extraction, known fold below 0.1 fF
.subckt small a b c vss
X0 a c vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
Cw0 a b 4e-17
Cw1 a c 0.03f
Cw2 b c 2.5e-16
Cw3 a vss 5e-17
Cw4 b a 2e-17
.ends small
