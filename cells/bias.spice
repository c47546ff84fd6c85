* ============================================================================
* bias.spice
* Cascoded PMOS mirror, bias lines and common-mode reference
* ============================================================================
.subckt bias ibias en osc_en vbn vbn_m vcn vcp vcm vdd vss

* enable inverters
xie1 en_b   en     vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
xie2 en_b   en     vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xio1 osc_b  osc_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u
xio2 osc_b  osc_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u

* input diode, 10 uA
xsw  pg     en     ibias vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xpin ibias  en_b   vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
xin  pg     pg     vdd  vdd sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=11.5u ps=13.6u
xpu  pg     en     vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u

* cascode gate line, a load drain about 0.3 V below vdd
* Put most of the drop on a weak diode, because an rppd drop moves vcp with R
* and starves the PMOS cascodes at high R.
xo2  nd     pg     vdd  vdd sg13_lv_pmos w=3u l=2u ng=1 ad=1.0p as=1.0p pd=6.7u ps=6.7u
xnd  nd     nd     vss  vss sg13_lv_nmos w=6u l=1u ng=3 ad=1.3p as=1.6p pd=8.3u ps=11.1u
xndo nd     en_b   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xns  vcp    nd     vss  vss sg13_lv_nmos w=6u l=1u ng=3 ad=1.3p as=1.6p pd=8.3u ps=11.1u
xrv  vdd    rv     vss  rppd w=0.5u l=100u b=0
xv   vcp    vcp    rv   vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
xvpu vcp    en     vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.9u ps=1.9u

* tail line, 10 uA into ten reference devices
xo   po     pg     vdd  vdd sg13_lv_pmos w=10u l=2u ng=2 ad=1.9p as=3.4p pd=11.5u ps=13.6u
xoc  vbn    vcp    po   vdd sg13_lv_pmos w=13.3u l=1u ng=2 ad=2.5p as=4.5p pd=14.8u ps=17.6u
xnb  vbn    vbn    vss  vss sg13_lv_nmos w=20u l=1u ng=10 ad=3.6p as=4.3p pd=24u ps=31u
xnbo vbn    en_b   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u

* master copy of the tail line
xpm  vbn    osc_en vbn_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
xpmo vbn_m  osc_b  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u

* divider, vcm = vdd/2 and vcn = 5 vdd/8, 5 uA
xdt  top    en_b   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.4p as=1.4p pd=8.7u ps=8.7u
xd1  top    t1     vss  rppd w=0.5u l=58u b=0
xd2  t1     t2     vss  rppd w=0.5u l=58u b=0
xd3  t2     vcn    vss  rppd w=0.5u l=58u b=0
xd4  vcn    vcm    vss  rppd w=0.5u l=58u b=0
xd5  vcm    t5     vss  rppd w=0.5u l=58u b=0
xd6  t5     t6     vss  rppd w=0.5u l=58u b=0
xd7  t6     t7     vss  rppd w=0.5u l=58u b=0
xd8  t7     vss    vss  rppd w=0.5u l=58u b=0

* wire loads, estimated
cwp  pg     vss 5f
cwn  nd     vss 3f
cwr  rv     vss 3f
cwo  po     vss 3f
cwt  top    vss 3f
cwe  en_b   vss 2f
cwb  osc_b  vss 2f
.ends bias
