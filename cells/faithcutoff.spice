* ============================================================================
* faithcutoff.spice
* Top level: bias, ladder with master, comparator, tuning logic
* ============================================================================
* The logic is the co-simulated tune_fsm; its model card tune_fsm_cosim
* names the built library and is given by the testbench.
.subckt faithcutoff inp inn outp outn clk ibias en start code4 code3 code2 code1 code0
+ done vcm vdd vss

* ---------------------------------------------------------------- analog
xbias ibias en osc_en vbn vbn_m vcn vcp vcm vdd vss bias
xladder inp inn outp outn b4 b3 b2 b1 b0 osc_en ap an vbn vbn_m vcn vcp vcm vdd vss ladder
xcomp ap an osc osc_en vbn_m vdd vss comparator

* ---------------------------------------------------------------- logic
.model logic_in adc_bridge(in_low=0.4 in_high=0.7)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
aread [osc start en clk] [dosc dstart drst dclk] logic_in
afsm [dosc dstart drst dclk] [dosc_en ddone dc4 dc3 dc2 dc1 dc0] tune_fsm_cosim
adrive [dosc_en ddone dc4 dc3 dc2 dc1 dc0] [losc_en ldone lc4 lc3 lc2 lc1 lc0] logic_out

* ---------------------------------------------------------------- drivers
* each code line fans out to nine arrays, up to 0.6 pF of switch gates
xdo osc_en losc_en vdd vss sg13g2_buf_2
xd4 b4 lc4 vdd vss sg13g2_buf_8
xd3 b3 lc3 vdd vss sg13g2_buf_8
xd2 b2 lc2 vdd vss sg13g2_buf_4
xd1 b1 lc1 vdd vss sg13g2_buf_4
xd0 b0 lc0 vdd vss sg13g2_buf_4
xp4 code4 lc4 vdd vss sg13g2_buf_2
xp3 code3 lc3 vdd vss sg13g2_buf_2
xp2 code2 lc2 vdd vss sg13g2_buf_2
xp1 code1 lc1 vdd vss sg13g2_buf_2
xp0 code0 lc0 vdd vss sg13g2_buf_2
xpd done ldone vdd vss sg13g2_buf_2

* wire loads, estimated
cwb4 b4 vss 60f
cwb3 b3 vss 60f
cwb2 b2 vss 60f
cwb1 b1 vss 60f
cwb0 b0 vss 60f
cwoe osc_en vss 30f
cwos osc vss 10f
* The clock pin reaches only the logic, so its wire is the flow's to load.
* A capacitor here makes each clock edge stiff and cost about 30 timepoints.
.ends faithcutoff
