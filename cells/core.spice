* ============================================================================
* core.spice
* Master oscillator beside the L2 gyrator section
* ============================================================================
* v1, v3, x2     ladder nodes of the section, p and n sides
* vcmfb1/3       load gates of the V1 and V3 nodes
* ap, an         master node A, to the comparator
.subckt core v1p v1n v3p v3n x2p x2n vcmfb1 vcmfb3 ap an b4 b3 b2 b1 b0
+ osc_en vbn vbn_m vcn vcp vcm vdd vss
.param cnom1=2.740p cnoml2=3.078p cnomm=3.98p
* Parasitic shares hold the ladder-level estimates, the wiring that
* extraction of the drawn core gives each node (differential equivalent),
* and the share of the units' inner wiring that the extracted master and
* section frequencies still showed, about 2 percent each.
.param par1=0.573p par2=0.636p para=0.771p parb=0.702p

* ---------------------------------------------------------------- L2 section
xg12 v1p v1n x2p x2n vcmfb2 vbn vcn vcp vdd vss gm
xg32 v3p v3n x2n x2p vcmfb2 vbn vcn vcp vdd vss gm
xg21 x2p x2n v1n v1p vcmfb1 vbn vcn vcp vdd vss gm
xg23 x2p x2n v3p v3n vcmfb3 vbn vcn vcp vdd vss gm
xcm1 v1p v1n vcm vcmfb1 vbn vdd vss cmfb
xcm2 x2p x2n vcm vcmfb2 vbn vdd vss cmfb
* parasitic share taken off the fixed MIM
xc1  v1p v1n b4 b3 b2 b1 b0 vss cap_units wu=8.5u cu={0.02*cnom1}
* trim, 0.60 cnom1 - par1 less 9 units, 83 fF
xc1t v1p v1n cap_cmim w=7.4u l=7.4u
* phase lead, 38 ohm a side, cancels the gyrator's excess phase at the edge
xrz1 x2p x2ap vss rppd w=6.3u l=0.8u b=0
xrz2 x2n x2an vss rppd w=6.3u l=0.8u b=0
xcl2 x2ap x2an b4 b3 b2 b1 b0 vss cap_units wu=9.01u cu={0.02*cnoml2}
* trim, 0.60 cnoml2 - par2 less 9 units, 102 fF
xcl2t x2ap x2an cap_cmim w=8.18u l=8.18u

* ---------------------------------------------------------------- master
* two integrators, damping on node A
xga ap an bp bn vcmfbb vbn_m vcn vcp vdd vss gm
xgb bp bn an ap vcmfba vbn_m vcn vcp vdd vss gm
xgd ap an an ap vcmfba vbn_m vcn vcp vdd vss gm
xcma ap an vcm vcmfba vbn_m vdd vss cmfb
xcmb bp bn vcm vcmfbb vbn_m vdd vss cmfb
xca ap an b4 b3 b2 b1 b0 vss cap_units wu=10.25u cu={0.02*cnomm}
xcb bp bn b4 b3 b2 b1 b0 vss cap_units wu=10.25u cu={0.02*cnomm}
* C_A 10th unit and trim, 0.60 cnomm - para less 10 units, 25 fF
xcaf ap an cap_cmim w=10.25u l=10.25u
xcat ap an cap_cmim w=4.05u l=4.05u
* C_B 10th unit and trim, 0.60 cnomm - parb less 10 units, 94 fF
xcbf0 bp bn cap_cmim w=10.25u l=10.25u
xcbt bp bn cap_cmim w=7.86u l=7.86u

* Undegenerated cross-coupled limiter, 10 uA, in weak inversion. Its
* conductance stays well above the damping unit's at every corner, so the
* amplitude is set by its tail current over the damping conductance.
xl1 ap an tl vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.2p pd=21.5u ps=31.4u
xl2 an ap tl vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.2p pd=21.5u ps=31.4u
* tail 10 uA, ten reference devices wide
xlt tl vbn_m vss vss sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.2p pd=21.5u ps=31.4u
* Feed the limiter's current from copies of the unit loads, so the CMFB of
* node A only trims it. Sized 30 percent above a third of a load.
xlr1 vdd la1 vss rppd w=1u l=46u b=0
xlr2 vdd la2 vss rppd w=1u l=46u b=0
xlp1 ap vcmfba la1 vdd sg13_lv_pmos w=3.5u l=0.5u ng=1 ad=1.2p as=1.2p pd=7.7u ps=7.7u
xlp2 an vcmfba la2 vdd sg13_lv_pmos w=3.5u l=0.5u ng=1 ad=1.2p as=1.2p pd=7.7u ps=7.7u

* ---------------------------------------------------------------- start
* loads off and node A precharged while the master sleeps
xinv osc_enb osc_en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinvp osc_enb osc_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffa vcmfba osc_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffb vcmfbb osc_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpap ap osc_enb vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpan an osc_enb vcp vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpbp bp osc_enb vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpbn bn osc_enb vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends core

* ---------------------------------------------------------------- unit-capacitor arrays of the core
* wu  side of the unit MIM, the differential LSB 2*cu a side
* ws  switch width per farad of a side's bit capacitance, in um per pF
* Every part is whole units of one size, one instance each, so that LVS and the
* mismatch runs see the same devices. Further floating units and a trim for the
* parasitic share are placed beside the array where its value needs them.
.subckt cap_units p n b4 b3 b2 b1 b0 vss wu=9u cu=20f ws=13u
* unit switch, the bit's switch over its units
.param wsu='ws*2*cu*1e12'

* floating fixed part, 9 units
xf0 p n cap_cmim w={wu} l={wu}
xf1 p n cap_cmim w={wu} l={wu}
xf2 p n cap_cmim w={wu} l={wu}
xf3 p n cap_cmim w={wu} l={wu}
xf4 p n cap_cmim w={wu} l={wu}
xf5 p n cap_cmim w={wu} l={wu}
xf6 p n cap_cmim w={wu} l={wu}
xf7 p n cap_cmim w={wu} l={wu}
xf8 p n cap_cmim w={wu} l={wu}

* grounded fixed part, six units a side
xgp0 p vss cap_cmim w={wu} l={wu}
xgp1 p vss cap_cmim w={wu} l={wu}
xgp2 p vss cap_cmim w={wu} l={wu}
xgp3 p vss cap_cmim w={wu} l={wu}
xgp4 p vss cap_cmim w={wu} l={wu}
xgp5 p vss cap_cmim w={wu} l={wu}
xgn0 n vss cap_cmim w={wu} l={wu}
xgn1 n vss cap_cmim w={wu} l={wu}
xgn2 n vss cap_cmim w={wu} l={wu}
xgn3 n vss cap_cmim w={wu} l={wu}
xgn4 n vss cap_cmim w={wu} l={wu}
xgn5 n vss cap_cmim w={wu} l={wu}

* bit 0, 1 unit a side, a switch beside each
xc0p0 p x0p0 cap_cmim w={wu} l={wu}
xs0p0 x0p0 b0 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc0n0 n x0n0 cap_cmim w={wu} l={wu}
xs0n0 x0n0 b0 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}

* bit 1, 2 units a side, a switch beside each
xc1p0 p x1p0 cap_cmim w={wu} l={wu}
xs1p0 x1p0 b1 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc1p1 p x1p1 cap_cmim w={wu} l={wu}
xs1p1 x1p1 b1 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc1n0 n x1n0 cap_cmim w={wu} l={wu}
xs1n0 x1n0 b1 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc1n1 n x1n1 cap_cmim w={wu} l={wu}
xs1n1 x1n1 b1 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}

* bit 2, 4 units a side, a switch beside each
xc2p0 p x2p0 cap_cmim w={wu} l={wu}
xs2p0 x2p0 b2 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc2p1 p x2p1 cap_cmim w={wu} l={wu}
xs2p1 x2p1 b2 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc2p2 p x2p2 cap_cmim w={wu} l={wu}
xs2p2 x2p2 b2 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc2p3 p x2p3 cap_cmim w={wu} l={wu}
xs2p3 x2p3 b2 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc2n0 n x2n0 cap_cmim w={wu} l={wu}
xs2n0 x2n0 b2 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc2n1 n x2n1 cap_cmim w={wu} l={wu}
xs2n1 x2n1 b2 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc2n2 n x2n2 cap_cmim w={wu} l={wu}
xs2n2 x2n2 b2 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc2n3 n x2n3 cap_cmim w={wu} l={wu}
xs2n3 x2n3 b2 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}

* bit 3, 8 units a side, a switch beside each
xc3p0 p x3p0 cap_cmim w={wu} l={wu}
xs3p0 x3p0 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3p1 p x3p1 cap_cmim w={wu} l={wu}
xs3p1 x3p1 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3p2 p x3p2 cap_cmim w={wu} l={wu}
xs3p2 x3p2 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3p3 p x3p3 cap_cmim w={wu} l={wu}
xs3p3 x3p3 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3p4 p x3p4 cap_cmim w={wu} l={wu}
xs3p4 x3p4 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3p5 p x3p5 cap_cmim w={wu} l={wu}
xs3p5 x3p5 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3p6 p x3p6 cap_cmim w={wu} l={wu}
xs3p6 x3p6 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3p7 p x3p7 cap_cmim w={wu} l={wu}
xs3p7 x3p7 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3n0 n x3n0 cap_cmim w={wu} l={wu}
xs3n0 x3n0 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3n1 n x3n1 cap_cmim w={wu} l={wu}
xs3n1 x3n1 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3n2 n x3n2 cap_cmim w={wu} l={wu}
xs3n2 x3n2 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3n3 n x3n3 cap_cmim w={wu} l={wu}
xs3n3 x3n3 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3n4 n x3n4 cap_cmim w={wu} l={wu}
xs3n4 x3n4 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3n5 n x3n5 cap_cmim w={wu} l={wu}
xs3n5 x3n5 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3n6 n x3n6 cap_cmim w={wu} l={wu}
xs3n6 x3n6 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc3n7 n x3n7 cap_cmim w={wu} l={wu}
xs3n7 x3n7 b3 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}

* bit 4, 16 units a side, a switch beside each
xc4p0 p x4p0 cap_cmim w={wu} l={wu}
xs4p0 x4p0 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p1 p x4p1 cap_cmim w={wu} l={wu}
xs4p1 x4p1 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p2 p x4p2 cap_cmim w={wu} l={wu}
xs4p2 x4p2 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p3 p x4p3 cap_cmim w={wu} l={wu}
xs4p3 x4p3 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p4 p x4p4 cap_cmim w={wu} l={wu}
xs4p4 x4p4 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p5 p x4p5 cap_cmim w={wu} l={wu}
xs4p5 x4p5 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p6 p x4p6 cap_cmim w={wu} l={wu}
xs4p6 x4p6 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p7 p x4p7 cap_cmim w={wu} l={wu}
xs4p7 x4p7 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p8 p x4p8 cap_cmim w={wu} l={wu}
xs4p8 x4p8 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p9 p x4p9 cap_cmim w={wu} l={wu}
xs4p9 x4p9 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p10 p x4p10 cap_cmim w={wu} l={wu}
xs4p10 x4p10 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p11 p x4p11 cap_cmim w={wu} l={wu}
xs4p11 x4p11 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p12 p x4p12 cap_cmim w={wu} l={wu}
xs4p12 x4p12 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p13 p x4p13 cap_cmim w={wu} l={wu}
xs4p13 x4p13 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p14 p x4p14 cap_cmim w={wu} l={wu}
xs4p14 x4p14 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4p15 p x4p15 cap_cmim w={wu} l={wu}
xs4p15 x4p15 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n0 n x4n0 cap_cmim w={wu} l={wu}
xs4n0 x4n0 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n1 n x4n1 cap_cmim w={wu} l={wu}
xs4n1 x4n1 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n2 n x4n2 cap_cmim w={wu} l={wu}
xs4n2 x4n2 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n3 n x4n3 cap_cmim w={wu} l={wu}
xs4n3 x4n3 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n4 n x4n4 cap_cmim w={wu} l={wu}
xs4n4 x4n4 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n5 n x4n5 cap_cmim w={wu} l={wu}
xs4n5 x4n5 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n6 n x4n6 cap_cmim w={wu} l={wu}
xs4n6 x4n6 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n7 n x4n7 cap_cmim w={wu} l={wu}
xs4n7 x4n7 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n8 n x4n8 cap_cmim w={wu} l={wu}
xs4n8 x4n8 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n9 n x4n9 cap_cmim w={wu} l={wu}
xs4n9 x4n9 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n10 n x4n10 cap_cmim w={wu} l={wu}
xs4n10 x4n10 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n11 n x4n11 cap_cmim w={wu} l={wu}
xs4n11 x4n11 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n12 n x4n12 cap_cmim w={wu} l={wu}
xs4n12 x4n12 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n13 n x4n13 cap_cmim w={wu} l={wu}
xs4n13 x4n13 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n14 n x4n14 cap_cmim w={wu} l={wu}
xs4n14 x4n14 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
xc4n15 n x4n15 cap_cmim w={wu} l={wu}
xs4n15 x4n15 b4 vss vss sg13_lv_nmos w={wsu} l=0.13u ng=1 ad={wsu*0.34u} as={wsu*0.34u} pd={2*wsu+0.68u} ps={2*wsu+0.68u}
.ends cap_units
