* ============================================================================
* comparator.spice
* Continuous-time comparator with hysteresis and CMOS output
* ============================================================================
* out is high while inp is above inn, and low while en is low
.subckt comparator inp inn out en bias vdd vss

* enable
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* bias pass switch, feeds gates only
xpass bias en nb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnboff nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Hold b high and o1 low while off, so that no path draws current.
xboff b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xo1off o1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input stage
* tail 8 uA, eight fingers of the 1 uA bias device
xtail t nb vss vss sg13_lv_nmos w=16u l=1u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
* pair, gm/Id near 25 at 4 uA, small gate area for the master's nodes
xinn a inn t vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xinp b inp t vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* mirror load, wide for headroom at ss_cold
xlda a a vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xldb b a vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* hysteresis
* The output steers a small current into the side that holds its state, so
* the width is set by a current over gm and not by a device ratio.
* about 0.2 uA against a pair gm near 90 uS, width about 5 mV
xhtail h nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* small switches, little kick into a and b
xhyb b out h vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhya a o2 h vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gain stage
* same density as the load, so 4 uA at balance
xgain o1 b vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xsink o1 nb vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* output buffer
xi1p o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1n o2 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* drives the logic input and its wire
xi2p out o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2n out o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads, estimated
cwa a vss 2f
cwb b vss 2f
cwt t vss 2f
cwh h vss 1f
cwnb nb vss 3f
cwenb enb vss 1f
cwo1 o1 vss 2f
cwo2 o2 vss 2f
.ends comparator
