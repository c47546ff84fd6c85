* ============================================================================
* cap_array.spice
* Shunt tuning array, fixed MIM plus five grounded bits
* ============================================================================
* cu  differential LSB, each side carries 2*cu per unit
* cf  differential fixed MIM, floating between p and n
* cg  per-side fixed MIM to vss, bounds the common-mode load at code 0
* ws  switch width per pF of side capacitance
.subckt cap_array p n b4 b3 b2 b1 b0 vss cu=20f cf=1p cg=0.5p ws=13u
.param ca=1.5e-15 cp=40e-18
.param side_fixed='(-4*cp+sqrt(16*cp*cp+4*ca*cf))/(2*ca)*1e-6'
.param side_ground='(-4*cp+sqrt(16*cp*cp+4*ca*cg))/(2*ca)*1e-6'
.param side0='(-4*cp+sqrt(16*cp*cp+4*ca*2*cu))/(2*ca)*1e-6'
.param side1='(-4*cp+sqrt(16*cp*cp+4*ca*4*cu))/(2*ca)*1e-6'
.param side2='(-4*cp+sqrt(16*cp*cp+4*ca*8*cu))/(2*ca)*1e-6'
.param side3='(-4*cp+sqrt(16*cp*cp+4*ca*16*cu))/(2*ca)*1e-6'
.param side4='(-4*cp+sqrt(16*cp*cp+4*ca*32*cu))/(2*ca)*1e-6'
* Ron below 1/(1000 w C) at 3.2 MHz; 600 ohm um at Vgs = vdd, L = 0.13 um
.param wsw0='max(0.5u, ws*2*cu*1e12)'
.param wsw1='max(0.5u, ws*4*cu*1e12)'
.param wsw2='max(0.5u, ws*8*cu*1e12)'
.param wsw3='max(0.5u, ws*16*cu*1e12)'
.param wsw4='max(0.5u, ws*32*cu*1e12)'

* fixed part
xcf  p n   cap_cmim w={side_fixed} l={side_fixed}
xcgp p vss cap_cmim w={side_ground} l={side_ground}
xcgn n vss cap_cmim w={side_ground} l={side_ground}

* bit 0
xc0p p  x0p cap_cmim w={side0} l={side0}
xc0n n  x0n cap_cmim w={side0} l={side0}
xs0p x0p b0 vss vss sg13_lv_nmos w={wsw0} l=0.13u ng=1 ad={wsw0*0.34u} as={wsw0*0.34u} pd={2*wsw0+0.68u} ps={2*wsw0+0.68u}
xs0n x0n b0 vss vss sg13_lv_nmos w={wsw0} l=0.13u ng=1 ad={wsw0*0.34u} as={wsw0*0.34u} pd={2*wsw0+0.68u} ps={2*wsw0+0.68u}

* bit 1
xc1p p  x1p cap_cmim w={side1} l={side1}
xc1n n  x1n cap_cmim w={side1} l={side1}
xs1p x1p b1 vss vss sg13_lv_nmos w={wsw1} l=0.13u ng=1 ad={wsw1*0.34u} as={wsw1*0.34u} pd={2*wsw1+0.68u} ps={2*wsw1+0.68u}
xs1n x1n b1 vss vss sg13_lv_nmos w={wsw1} l=0.13u ng=1 ad={wsw1*0.34u} as={wsw1*0.34u} pd={2*wsw1+0.68u} ps={2*wsw1+0.68u}

* bit 2
xc2p p  x2p cap_cmim w={side2} l={side2}
xc2n n  x2n cap_cmim w={side2} l={side2}
xs2p x2p b2 vss vss sg13_lv_nmos w={wsw2} l=0.13u ng=2 ad={wsw2*0.19u} as={wsw2*0.34u} pd={wsw2+0.76u} ps={wsw2+1.36u}
xs2n x2n b2 vss vss sg13_lv_nmos w={wsw2} l=0.13u ng=2 ad={wsw2*0.19u} as={wsw2*0.34u} pd={wsw2+0.76u} ps={wsw2+1.36u}

* bit 3
xc3p p  x3p cap_cmim w={side3} l={side3}
xc3n n  x3n cap_cmim w={side3} l={side3}
xs3p x3p b3 vss vss sg13_lv_nmos w={wsw3} l=0.13u ng=4 ad={wsw3*0.19u} as={wsw3*0.26u} pd={wsw3+1.52u} ps={1.5*wsw3+2.04u}
xs3n x3n b3 vss vss sg13_lv_nmos w={wsw3} l=0.13u ng=4 ad={wsw3*0.19u} as={wsw3*0.26u} pd={wsw3+1.52u} ps={1.5*wsw3+2.04u}

* bit 4
xc4p p  x4p cap_cmim w={side4} l={side4}
xc4n n  x4n cap_cmim w={side4} l={side4}
xs4p x4p b4 vss vss sg13_lv_nmos w={wsw4} l=0.13u ng=8 ad={wsw4*0.19u} as={wsw4*0.23u} pd={wsw4+3.04u} ps={1.25*wsw4+3.4u}
xs4n x4n b4 vss vss sg13_lv_nmos w={wsw4} l=0.13u ng=8 ad={wsw4*0.19u} as={wsw4*0.23u} pd={wsw4+3.04u} ps={1.25*wsw4+3.4u}
.ends cap_array
