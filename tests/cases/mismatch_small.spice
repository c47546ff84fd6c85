* small core for the mismatch groups
.subckt core v1p v1n ap an b0 vbn vbn_m vcm vcp vcmfb1 osc_en vdd vss
Cw0 v1p v1n 1e-15
X1 xg12_d1 v1p xg12_s1 vss sg13_lv_nmos w=20u l=1u ng=4
X2 xg12_s1 net_1 vss rppd l=11u w=1u b=0
X3 net_1 xg12_tail vss rppd l=11u w=1u b=0
X4 vss vbn xg12_tail vss sg13_lv_nmos w=60u l=1u ng=30
X5 x2n xg12_g1 xg12_d1 vss sg13_lv_nmos w=20u l=1u ng=4
X6 xg12_g1 xg12_d1 xg12_s1 vss sg13_lv_nmos w=20u l=1u ng=4
X7 xg12_g1 vcmfb2 xg12_a1 vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
X8 vdd net_2 vss rppd l=10u w=1u b=0
X9 net_2 xg12_a1 vss rppd l=10u w=1u b=0
X10 xg12_b1 vcmfb2 xg12_a1 vdd sg13_lv_pmos w=8u l=0.5u ng=2
X11 x2n vcp xg12_b1 vdd sg13_lv_pmos w=20u l=1u ng=4
X12 xga_d2 an xga_s2 vss sg13_lv_nmos w=20u l=1u ng=4
X13 xga_s2 xga_tail vss rppd l=22u w=1u b=0
X14 vss vbn_m xcma_ta vss sg13_lv_nmos w=4u l=1u
X15 vdd ap xcma_ta vss sg13_lv_nmos w=1u l=5u
X16 vcmfba vbn_m vss vss sg13_lv_nmos w=3u l=1u
X17 vcmfba vcmfba xcma_ad vdd sg13_lv_pmos w=2.2u l=0.5u
X18 vdd xcma_ad vss rppd l=75u w=1u b=0
X19 v1p xc1_x0p cap_cmim l=9.25u w=9.25u
X20 vss b0 xc1_x0p vss sg13_lv_nmos w=1.69u l=0.13u
X21 ap an cap_cmim l=10.25u w=10.25u
X22 an ap tl vss sg13_lv_nmos w=20u l=0.5u
X23 osc_enb osc_en vss vss sg13_lv_nmos w=0.5u l=0.13u
X24 x2p x2ap vss rppd l=0.8u w=6.3u b=0
.ends core
