* rc_ladder.spice: uniform RC ladders of the array nets, known Elmore figures
.subckt core v1p v1n ap an b0 vss
Rwv1p1 v1p v1p__n1 1
Cwv1p1 v1p__n1 vss 1e-12
Rwv1p2 v1p__n1 v1p__n2 1
Cwv1p2 v1p__n2 vss 1e-12
Rwv1p3 v1p__n2 v1p__n3 1
Cwv1p3 v1p__n3 vss 1e-12
Rwv1p4 v1p__n3 v1p__n4 1
Cwv1p4 v1p__n4 vss 1e-12
Rwv1p5 v1p__n4 v1p__n5 1
Cwv1p5 v1p__n5 vss 1e-12
Rwv1p6 v1p__n5 v1p__n6 1
Cwv1p6 v1p__n6 vss 1e-12
Rwv1p7 v1p__n6 v1p__n7 1
Cwv1p7 v1p__n7 vss 1e-12
Rwv1p8 v1p__n7 v1p__n8 1
Cwv1p8 v1p__n8 vss 1e-12
Rwv1p9 v1p__n8 v1p__n9 1
Cwv1p9 v1p__n9 vss 1e-12
Rwv1p10 v1p__n9 v1p__n10 1
Cwv1p10 v1p__n10 vss 1e-12
Xv1p0 v1p__n3 v1p__d v1p vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1u l=0.13u
Rwv1n1 v1n v1n__n1 1
Cwv1n1 v1n__n1 vss 1e-12
Rwv1n2 v1n__n1 v1n__n2 1
Cwv1n2 v1n__n2 vss 1e-12
Rwv1n3 v1n__n2 v1n__n3 1
Cwv1n3 v1n__n3 vss 1e-12
Rwv1n4 v1n__n3 v1n__n4 1
Cwv1n4 v1n__n4 vss 1e-12
Rwv1n5 v1n__n4 v1n__n5 1
Cwv1n5 v1n__n5 vss 1e-12
Rwv1n6 v1n__n5 v1n__n6 1
Cwv1n6 v1n__n6 vss 1e-12
Rwv1n7 v1n__n6 v1n__n7 1
Cwv1n7 v1n__n7 vss 1e-12
Rwv1n8 v1n__n7 v1n__n8 1
Cwv1n8 v1n__n8 vss 1e-12
Rwv1n9 v1n__n8 v1n__n9 1
Cwv1n9 v1n__n9 vss 1e-12
Rwv1n10 v1n__n9 v1n__n10 1
Cwv1n10 v1n__n10 vss 1e-12
Xv1n0 v1n__n3 v1n__d v1n vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1u l=0.13u
.ends core
