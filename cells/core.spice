* ============================================================================
* core.spice
* Master oscillator beside the L2 gyrator section
* ============================================================================
* v1, v3, x2     ladder nodes of the section, p and n sides
* vcmfb1/3       load gates of the V1 and V3 nodes
* ap, an         master node A, to the comparator
.subckt core v1p v1n v3p v3n x2p x2n vcmfb1 vcmfb3 ap an b4 b3 b2 b1 b0
+ osc_en vbn vbn_m vcn vcp vcm vdd vss
.param cnom1=3.245p cnoml2=3.035p cnomm=3.98p
.param par1=0.16p par2=0.11p para=0.30p parb=0.10p

* ---------------------------------------------------------------- L2 section
xg12 v1p v1n x2p x2n vcmfb2 vbn vcn vcp vdd vss gm
xg32 v3p v3n x2n x2p vcmfb2 vbn vcn vcp vdd vss gm
xg21 x2p x2n v1n v1p vcmfb1 vbn vcn vcp vdd vss gm
xg23 x2p x2n v3p v3n vcmfb3 vbn vcn vcp vdd vss gm
xcm1 v1p v1n vcm vcmfb1 vbn vdd vss cmfb
xcm2 x2p x2n vcm vcmfb2 vbn vdd vss cmfb
* parasitic share taken off the fixed MIM
xc1  v1p v1n b4 b3 b2 b1 b0 vss cap_array cu={0.02*cnom1} cf={0.60*cnom1-par1} cg={0.24*cnom1}
* phase lead, 38 ohm a side, cancels the gyrator's excess phase at the edge
xrz1 x2p x2ap vss rppd w=6.3u l=0.8u b=0
xrz2 x2n x2an vss rppd w=6.3u l=0.8u b=0
xcl2 x2ap x2an b4 b3 b2 b1 b0 vss cap_array cu={0.02*cnoml2} cf={0.60*cnoml2-par2} cg={0.24*cnoml2}

* ---------------------------------------------------------------- master
* two integrators, damping on node A
xga ap an bp bn vcmfbb vbn_m vcn vcp vdd vss gm
xgb bp bn an ap vcmfba vbn_m vcn vcp vdd vss gm
xgd ap an an ap vcmfba vbn_m vcn vcp vdd vss gm
xcma ap an vcm vcmfba vbn_m vdd vss cmfb
xcmb bp bn vcm vcmfbb vbn_m vdd vss cmfb
xca ap an b4 b3 b2 b1 b0 vss cap_array cu={0.02*cnomm} cf={0.60*cnomm-para} cg={0.24*cnomm}
xcb bp bn b4 b3 b2 b1 b0 vss cap_array cu={0.02*cnomm} cf={0.60*cnomm-parb} cg={0.24*cnomm}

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

* wire loads, estimated
cw1p v1p vss 15f
cw1n v1n vss 15f
cw2p x2p vss 15f
cw2n x2n vss 15f
cwap ap vss 15f
cwan an vss 15f
cwbp bp vss 15f
cwbn bn vss 15f
.ends core
