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
.param par2=0 par3=0.31p parl4=0.12p par4=0 par5=0.42p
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

* wire loads, estimated, with the port shares of the units and arrays here
* Unit-internal estimates of 2 to 3 fF are dropped, being small against the device capacitance there.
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
