* ============================================================================
* cap_series.spice
* Coupling tuning array for one side of C2 or C4
* ============================================================================
* cu  differential LSB, this side carries 2*cu per unit
* cf  differential fixed MIM, this side carries 2*cf
* ws  switch width per pF of bit capacitance
.subckt cap_series a b b4 b3 b2 b1 b0 vss cu=10f cf=0.5p ws=70u
.param ca=1.5e-15 cp=40e-18
.param side_fixed='(-4*cp+sqrt(16*cp*cp+4*ca*2*cf))/(2*ca)*1e-6'
.param side0='(-4*cp+sqrt(16*cp*cp+4*ca*2*cu))/(2*ca)*1e-6'
.param side1='(-4*cp+sqrt(16*cp*cp+4*ca*4*cu))/(2*ca)*1e-6'
.param side2='(-4*cp+sqrt(16*cp*cp+4*ca*8*cu))/(2*ca)*1e-6'
.param side3='(-4*cp+sqrt(16*cp*cp+4*ca*16*cu))/(2*ca)*1e-6'
.param side4='(-4*cp+sqrt(16*cp*cp+4*ca*32*cu))/(2*ca)*1e-6'
* Ron below 1/(300 w C) at 3.2 MHz at ss_cold and ss_hot, L = 0.5 um
.param wsw0='max(1u, ws*2*cu*1e12)'
.param wsw1='max(1u, ws*4*cu*1e12)'
.param wsw2='max(1u, ws*8*cu*1e12)'
.param wsw3='max(1u, ws*16*cu*1e12)'
.param wsw4='max(1u, ws*32*cu*1e12)'

* fixed part
xcf a b cap_cmim w={side_fixed} l={side_fixed}

* bits, switch at the node end so both terminals sit at vcm
xc0 a x0 cap_cmim w={side0} l={side0}
xs0 x0 b0 b vss sg13_lv_nmos w={wsw0} l=0.5u ng=1 ad={wsw0*0.34u} as={wsw0*0.34u} pd={2*wsw0+0.68u} ps={2*wsw0+0.68u}
xc1 a x1 cap_cmim w={side1} l={side1}
xs1 x1 b1 b vss sg13_lv_nmos w={wsw1} l=0.5u ng=2 ad={wsw1*0.19u} as={wsw1*0.34u} pd={wsw1+0.76u} ps={wsw1+1.36u}
xc2 a x2 cap_cmim w={side2} l={side2}
xs2 x2 b2 b vss sg13_lv_nmos w={wsw2} l=0.5u ng=2 ad={wsw2*0.19u} as={wsw2*0.34u} pd={wsw2+0.76u} ps={wsw2+1.36u}
xc3 a x3 cap_cmim w={side3} l={side3}
xs3 x3 b3 b vss sg13_lv_nmos w={wsw3} l=0.5u ng=4 ad={wsw3*0.19u} as={wsw3*0.26u} pd={wsw3+1.52u} ps={1.5*wsw3+2.04u}
xc4 a x4 cap_cmim w={side4} l={side4}
xs4 x4 b4 b vss sg13_lv_nmos w={wsw4} l=0.5u ng=8 ad={wsw4*0.19u} as={wsw4*0.23u} pd={wsw4+3.04u} ps={1.25*wsw4+3.4u}
.ends cap_series
