* ============================================================================
* ladder.spice
* Fifth-order elliptic gm-C ladder, eleven units
* ============================================================================
* Doubly terminated elliptic prototype with 0.1 dB ripple, scaled so the gain
* is 0.3 dB down at 2.55 MHz, G = 50 uS. Node capacitances are differential
* equivalents at code 14, from the element values that scripts/prototype.py
* prints for 0.1 dB.
.subckt ladder inp inn outp outn b4 b3 b2 b1 b0 osc_en ap an
+ vbn vbn_m vcn vcp vcm vdd vss
.param cnom2=1.278p cnom3=5.263p cnoml4=3.896p cnom4=0.4453p cnom5=3.229p
.param par2=0 par3=0.335p parl4=0.12p par4=0 par5=0.42p
* Parasitic shares are taken off each fixed MIM. par5 includes the next
* stage's 0.5 pF a side, so the output must be loaded by it.

* ---------------------------------------------------------------- input, V1
xgin inp inn v1p v1n vcmfb1 vbn vcn vcp vdd vss gm
xgt1 v1p v1n v1n v1p vcmfb1 vbn vcn vcp vdd vss gm

* ---------------------------------------------------------------- L2 section, C1, master
xcore v1p v1n v3p v3n x2p x2n vcmfb1 vcmfb3 ap an b4 b3 b2 b1 b0
+ osc_en vbn vbn_m vcn vcp vcm vdd vss core

* ---------------------------------------------------------------- C2, per side
xc2p v1p v3p b4 b3 b2 b1 b0 vss cap_series cu={0.02*cnom2} cf={0.72*cnom2-par2}
xc2n v1n v3n b4 b3 b2 b1 b0 vss cap_series cu={0.02*cnom2} cf={0.72*cnom2-par2}

* ---------------------------------------------------------------- V3
xc3 v3p v3n b4 b3 b2 b1 b0 vss cap_array cu={0.02*cnom3} cf={0.60*cnom3-par3} cg={0.24*cnom3}
xcm3 v3p v3n vcm vcmfb3 vbn vdd vss cmfb

* ---------------------------------------------------------------- L4 gyrator
xg34 v3p v3n x4p x4n vcmfb4 vbn vcn vcp vdd vss gm
xg54 outp outn x4n x4p vcmfb4 vbn vcn vcp vdd vss gm
xg43 x4p x4n v3n v3p vcmfb3 vbn vcn vcp vdd vss gm
xg45 x4p x4n outp outn vcmfb5 vbn vcn vcp vdd vss gm
* phase lead, 25 ohm a side, as at X2
xrz1 x4p x4ap vss rppd w=6.3u l=0.5u b=0
xrz2 x4n x4an vss rppd w=6.3u l=0.5u b=0
xcl4 x4ap x4an b4 b3 b2 b1 b0 vss cap_array cu={0.02*cnoml4} cf={0.60*cnoml4-parl4} cg={0.24*cnoml4}
xcm4 x4p x4n vcm vcmfb4 vbn vdd vss cmfb

* ---------------------------------------------------------------- C4, per side
xc4p v3p outp b4 b3 b2 b1 b0 vss cap_series cu={0.02*cnom4} cf={0.72*cnom4-par4}
xc4n v3n outn b4 b3 b2 b1 b0 vss cap_series cu={0.02*cnom4} cf={0.72*cnom4-par4}

* ---------------------------------------------------------------- V5, output
xc5 outp outn b4 b3 b2 b1 b0 vss cap_array cu={0.02*cnom5} cf={0.60*cnom5-par5} cg={0.24*cnom5}
xgt5 outp outn outn outp vcmfb5 vbn vcn vcp vdd vss gm
xcm5 outp outn vcm vcmfb5 vbn vdd vss cmfb

* inner wiring of the undrawn units and amplifiers, as the drawn leaves extract
xwin xgin.s1 xgin.s2 xgin.d1 xgin.d2 xgin.g1 xgin.g2 xgin.a1 xgin.a2 xgin.b1 xgin.b2 xgin.tail vss unit_wiring
xwt1 xgt1.s1 xgt1.s2 xgt1.d1 xgt1.d2 xgt1.g1 xgt1.g2 xgt1.a1 xgt1.a2 xgt1.b1 xgt1.b2 xgt1.tail vss unit_wiring
xw34 xg34.s1 xg34.s2 xg34.d1 xg34.d2 xg34.g1 xg34.g2 xg34.a1 xg34.a2 xg34.b1 xg34.b2 xg34.tail vss unit_wiring
xw54 xg54.s1 xg54.s2 xg54.d1 xg54.d2 xg54.g1 xg54.g2 xg54.a1 xg54.a2 xg54.b1 xg54.b2 xg54.tail vss unit_wiring
xw43 xg43.s1 xg43.s2 xg43.d1 xg43.d2 xg43.g1 xg43.g2 xg43.a1 xg43.a2 xg43.b1 xg43.b2 xg43.tail vss unit_wiring
xw45 xg45.s1 xg45.s2 xg45.d1 xg45.d2 xg45.g1 xg45.g2 xg45.a1 xg45.a2 xg45.b1 xg45.b2 xg45.tail vss unit_wiring
xwt5 xgt5.s1 xgt5.s2 xgt5.d1 xgt5.d2 xgt5.g1 xgt5.g2 xgt5.a1 xgt5.a2 xgt5.b1 xgt5.b2 xgt5.tail vss unit_wiring
xwm3 xcm3.ta xcm3.tb xcm3.ad vss cmfb_wiring
xwm4 xcm4.ta xcm4.tb xcm4.ad vss cmfb_wiring
xwm5 xcm5.ta xcm5.tb xcm5.ad vss cmfb_wiring

* wire loads, estimated, with the port shares of the units and arrays here
cw1p   v1p    vss 15f
cw1n   v1n    vss 15f
cw3p   v3p    vss 38f
cw3n   v3n    vss 38f
cwf3   vcmfb3 vss 5f
cw4p   x4p    vss 25f
cw4n   x4n    vss 25f
cw4ap  x4ap   vss 8f
cw4an  x4an   vss 8f
cwf4   vcmfb4 vss 5f
cw5p   outp   vss 38f
cw5n   outn   vss 38f
cwf5   vcmfb5 vss 5f
.ends ladder

* ---------------------------------------------------------------- estimated inner wiring
* Each inner net of the drawn compact leaf, with its couplings to other nets
* taken to vss. The nets are reached by their names inside the instance.
.subckt unit_wiring s1 s2 d1 d2 g1 g2 a1 a2 b1 b2 tail vss
cs1   s1   vss 9.3f
cs2   s2   vss 8.6f
cd1   d1   vss 9.7f
cd2   d2   vss 9.2f
cg1   g1   vss 6.3f
cg2   g2   vss 6.3f
ca1   a1   vss 3.0f
ca2   a2   vss 3.0f
cb1   b1   vss 4.8f
cb2   b2   vss 4.7f
ctail tail vss 9.0f
.ends unit_wiring

.subckt cmfb_wiring ta tb ad vss
cta ta vss 1.5f
ctb tb vss 1.5f
cad ad vss 1.5f
.ends cmfb_wiring
