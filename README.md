# faithcutoff

faithcutoff is a fifth-order elliptic gm-C lowpass channel filter for the 2 MHz low-IF receiver of a wrist-worn chip, on IHP SG13G2 with 1.2 V sg13_lv devices. The passband edge is 2.55 MHz (the gain 0.3 dB below its 100 kHz value) and the passband ripple is below 0.3 dB. A master oscillator built from the same transconductor and capacitor-array cells is locked to a 16 MHz reference by a five-step frequency-locked successive approximation, and the 5-bit code it finds is applied to every capacitor array of the filter.

The core (the master beside the first gyrator section, with their four capacitor arrays in common centroid) is drawn by one klayout.db script from compact unit and amplifier leaves, with a switch beside every unit capacitor and the array nets on TopMetal straps. It is clean in DRC and LVS, its extraction is signed off in its own configuration, and every bench of the filter simulates that extraction with each bit's unit switches joined. A real-number SystemVerilog model of ladder and master takes its parameters from block runs at each corner, and the tuning logic goes through the kit's stock OpenROAD flow.

The design carries the gm-C ladder of F. Beffa, "A Low-Power CMOS Bluetooth Transceiver" (ETH Zurich, 2003), section 6.7, from 1.8 V to 1.2 V. A degenerated pair's Gm sits near 1/R and a charge-pump loop filter has no headroom at 1.2 V, so tuning moves from Gm to binary MIM arrays and the tuning loop becomes digital. The datasheet (doc/datasheet.rst) gives the pins, operating conditions, electrical characteristics, timing, logic, layout and curves.

## 1 Block diagram

The ladder, the master and the logic are connected as shown below.

```
             +-------------------------------- ladder --------------------------------+
 inp, inn -->| Gin  C1  [gyrator L2 || C2]  C3  [gyrator L4 || C4]  C5  termination   |--> outp, outn
 (2 kohm)    | term.      (core: master and L2 section)                                |    (0.5 pF a side)
             +----------------------^----------------------------------------------------+
                                    | b4..b0 (every array, through sg13g2 buffers)
 clk 16 MHz -->[ tune_fsm ]<-- osc --[ comparator ]<--[ master: two integrators, damping,
 start, en  -->[   (SV)   ]-- osc_en ------------------>  limiter, C_A, C_B, precharge   ]
 ibias 10 uA -->[ bias: cascoded PMOS mirror, bias lines, vcm = vdd/2 ]--> every tail
```

After `en` rises the filter runs at the reset code 14. A rising `start` turns on the master and the comparator, waits 64 clock cycles, and resolves the code from bit 4 down. Each trial skips 2 oscillator periods and counts 16 MHz cycles over the next 16. A bit is kept while the count is below the target of 131, because the master is still fast. After bit 0 `done` rises and `osc_en` falls, which turns off the master and the comparator. The code is found for the supply and temperature of that calibration. With the code held, a change of temperature across the operating range moves the edge out of its +-4 percent band, so `start` must be raised again after the temperature or the supply has changed. A watchdog of 320 cycles per trial returns the code to 14 and keeps `done` low.

## 2 Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit cfcf808, that is `signoff run` of signoff/core.toml and signoff/faithcutoff.toml. signoff/core.toml signs off the drawn core on its extraction (fingers merged, every unit switch). Every bench of signoff/faithcutoff.toml that holds the core simulates that extraction with each bit's unit switches joined, checked against it by `make merge-check` in the same run, and is marked extracted. The other benches run on the schematic with junction areas and estimated wire loads, the undrawn units carrying the drawn unit's inner wiring, and the model rows come from the real-number model. Corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -10 C, slow MOS, high R and C), ss_hot (1.14 V, 70 C) and ff_cold (1.26 V, -10 C, fast MOS, low R and C).

The table gives each row's figure at every corner and the netlist it comes from.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| calibration code (system) | 0 to 31 | 13 | 6 | 4 | 25 | extracted core | done at every corner |
| edge, MHz (system, AC at the code found) | 2.448 to 2.652 | 2.5166 | 2.5370 | 2.5042 | 2.5223 | extracted core | met |
| edge error against 2.55 MHz, % (system) | printed | -1.31 | -0.51 | -1.79 | -1.09 | extracted core | within the 2 percent aim |
| attenuation at 5 MHz, dB (system) | at least 30 | 46.37 | 45.96 | 47.23 | 45.89 | extracted core | met |
| ripple, dB (system) | at most 0.3 | 0.118 | 0.166 | 0.107 | 0.118 | extracted core | met (own row) |
| HD3 at 1 MHz, 100 mV peak, dBc (system) | at most -40 | -52.50 | -50.61 | -53.40 | -51.26 | extracted core | met |
| calibration time, us (system) | at most 70 | 49.15 | 51.71 | 54.34 | 48.78 | extracted core | met |
| supply current after calibration, analog blocks and code buffers, without the tuning logic, whose clock keeps running after `done`, mA (system) | at most 0.65 at tt | 0.367 | 0.319 | 0.342 | 0.392 | extracted core | met |
| output noise 10 kHz to 2.55 MHz at 70 C, uVrms (noise, from .noise) | at most 200 | 104.9 | 108.8 | 108.8 | 100.6 | extracted core | met |
| tuning span, edge at code 0 over code 31 (span) | at least 1.667 | 1.902 | 1.900 | 1.909 | 1.891 | extracted core | met |
| model edge against the transistor edge, % (model) | -3 to +3 | -0.31 | -1.17 | -1.06 | +0.54 | model and extracted core | met |
| CMFB phase margin, worst of V1 and X2 at codes 0 and 31, deg (cmfb) | at least 60 | 67.3 | 68.1 | 69.9 | 65.2 | schematic | met |
| master start-up, worst of codes 0, 14 and 31, us (master) | at most 3 | 0.76 | 0.91 | 0.94 | 0.61 | extracted core | met |
| master common-mode loops, worst phase margin, deg (master) | at least 60 | 77.9 | 78.5 | 78.8 | 73.8 | schematic core | met (own row) |
| booster loop phase margin, deg (master) | at least 60 | 70.8 | 71.3 | 71.9 | 69.6 | schematic core | met (own row) |
| master node common mode from vcm, worst, mV (master) | at most 15 | 8.55 | 17.80 | 14.76 | 4.91 | extracted core | missed at ss_cold, open (own row) |
| unit DC gain G r_out, dB (unit) | at least 60 | 66.9 | 68.1 | 64.3 | 68.5 | schematic | met (own row) |
| unit DC gain at -10 and 70 C, 1.14 and 1.26 V, worst, dB (unit) | at least 60 | 63.1 | 64.3 | 64.3 | 60.2 | schematic | met (own row) |
| vcm, V (bias) | 0.56 to 0.65 | 0.599 | 0.569 | 0.569 | 0.629 | schematic | met (own row) |
| comparator duty, % (comparator) | 40 to 60 | 51.1 | 51.1 | 50.8 | 51.4 | schematic | met (own row) |

The rows with mismatch are run at tt with 30 fixed-seed samples. The offset row gives a sigma of 2.41 mV against at most 6 mV, with the extracted core inside the ladder. The mismatch row gives a master-to-section sigma/mean of 0.64 percent against at most 1.0 percent, on the extracted core with each bit's switches joined. The stretch goal of 0.5 percent is missed. A separate 30-sample run of the same bench on the layout before the straps on X2 and V3 gave 0.85 percent, so the figure moves with the draws' order in the netlist by more than its limit's margin would suggest. The contributor table (make mismatch-contributors, 10 samples, on the core before the local switches) puts most of the spread in the master limiter's tail. The logic rows run once: the logic bench failed none of its 1,075 checks, the reset test left no output unknown on the RTL or the routed netlist, and the routed logic has no violation, 48.92 ns of setup slack at the slow corner and 0.093 ns of hold slack at the fast corner with a 5 percent derate. The sign-off command labels every row of this configuration 'on the schematic', because the blocks around the core are not drawn.

The AC, tone and noise runs solve their operating point by Newton from a settled state at every corner, ss_cold included, and none takes ngspice's transient fallback.

Further figures at tt, from the same run, are listed below.

| Figure | Value | Bench | Netlist |
|---|---|---|---|
| unit G | 49.3 uS | model | schematic |
| master frequency at codes 0, 14, 31 | 2.698, 1.929, 1.434 MHz | master | extracted core |
| master amplitude at code 14 | 173 mV peak differential (158 to 187 over the corners) | master | extracted core |
| on-resistance of the largest shunt and series switch | 12.2 and 95.8 ohm (14.9 and 183.0 ohm at ss_hot) | span | schematic device |
| calibration transient | 39,900 timepoints, 1 attempt (39,900 to 41,336 over the corners) | system | extracted core |

The planted faults are listed below with what catches them.

| Fault | Slip | Caught by |
|---|---|---|
| msb_unit_size | bit 4 of the shunt array drawn with the unit capacitor of bit 0 | not caught: with the 0.1 dB prototype the span rises to 2.22 to 2.24 under it, so the faults check lists it as open |
| l4_lead_length | the C_L4 lead resistors 5 um long for 0.5 um | model_edge |
| trims swapped (signoff/core.toml) | the trims of C1 and C_L2 swapped in the layout script | LVS of the core |
| count_watchdog | the watchdog left out of the count state | logic_bench |

The items still open are listed with their reasons in signoff/pending: the master node common mode at ss_cold, the span fault, the crossed corners of the master's common mode, the unit's inner wiring aim, the section nodes' terminal resistance on the RC extraction, the array steps in absolute LSB, the RC master run, the sizing for the mismatch stretch and a draw with other seeds, and the joined netlist as a tool item. The last line of the faithcutoff run is therefore SIGNOFF OPEN, and the core's is SIGNOFF PASS.

## 3 Blocks

Each block is one hand-written SPICE subcircuit in cells/, and the logic is SystemVerilog in rtl/. The table lists them.

| Block | File | Content |
|---|---|---|
| gm | cells/gm.spice | degenerated NMOS pair, regulated NMOS cascodes, degenerated and cascoded PMOS loads on vcmfb, G = 50 uS |
| cmfb | cells/cmfb.spice | two gate-sensing pairs and a replica load, one per node |
| cap_array | cells/cap_array.spice | shunt array: floating and grounded fixed MIM, five grounded binary bits |
| cap_series | cells/cap_series.spice | one side of the C2 or C4 coupling array, series switch at the node end |
| core | cells/core.spice | master oscillator beside the L2 gyrator section with the C1 and C_L2 arrays, drawn |
| cap_units | cells/core.spice | the core's arrays, equal unit MIM capacitors, a switch beside every unit |
| ladder | cells/ladder.spice | 11 units, 7 arrays, 5 CMFB amplifiers, -6 dB passband gain, the drawn leaves' inner wiring on the undrawn units |
| comparator | cells/comparator.spice | continuous-time comparator with about 6 mV of hysteresis |
| bias | cells/bias.spice | cascoded PMOS mirror from the 10 uA input, bias lines, vcm |
| tune_fsm | rtl/tune_fsm.sv | frequency-locked successive approximation, one 16 MHz clock domain |
| faithcutoff | cells/faithcutoff.spice | top level, logic through d_cosim, code lines through sg13g2 buffers |
| core layout | scripts/core_layout.py | klayout.db script with the kit's PCells, writes build/gds/core.gds |
| simulated netlist | scripts/merge_fingers.py | the core's extraction with each device's fingers merged, couplings below 0.1 fF folded to ground, and for the filter's benches each bit's unit switches joined |
| model | model/*.sv | real-number SystemVerilog model of the ladder and the master, node equations |
| logic testbenches | tb/tb_tune_fsm.sv, tb/tb_reset.sv | self-checking state-machine bench, reset test |
| logic flow | flow/ | stock OpenROAD flow settings and script for tune_fsm |

The ports of the top level are listed below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential IF input, common mode 0.6 V |
| outp, outn | out | filtered differential output |
| clk | in | 16 MHz reference |
| ibias | in | 10 uA bias current, sunk from the pin |
| en | in | enable, low resets the logic and turns off every current |
| start | in | rising edge starts a calibration |
| code4..code0 | out | tuning code |
| done | out | calibration finished |
| vcm | out | common-mode reference |
| vdd, vss | supply | 1.14 to 1.26 V |

## 4 Model

The real-number model in model/ is SystemVerilog for Icarus (`iverilog -g2012`), one block a file, written as node equations integrated by a fourth-order Runge-Kutta method with a fixed step (2 ns for the ladder in the bench, 1 ns for the master). The ladder model (ladder_model.sv) holds the 11 units of unit_model.sv (transconductance and phase at the edge, output and input conductance, and the transfer curve of a DC sweep), the seven arrays of cap_array_model.sv (capacitance and loss per code), the C_L2 and C_L4 lead resistors, the 2 kohm source and the output load. The master model (master_model.sv) holds two integrators on C_A and C_B and an energy limiter. Its period follows the array capacitance between codes 0, 14 and 31, where its frequency and amplitude are the master's on the extracted core. Both read their parameters from the file named by `+model_params=PATH`, through model_params.sv.

The command bench `model` (benches/model.py) makes every parameter at the corner through the sign-off header and netlist. It runs the master on the extracted core at codes 0, 14 and 31 (2.5 us each, started near the final amplitude by .ic, code 14 from 20 mV for the start-up time), one AC run of the unit with a DC sweep, one AC run per array over all codes, and the phase-lead resistors. The code under test is the one that rtl/tune_fsm.sv finds on the master model in Icarus. At that code one AC run of the extracted core gives C1, C_L2, the section units' transadmittance and the X2 node's conductance, because the drawn arrays and units differ from the schematic ones (failure note on the model edge against the drawn core). The bench then compares the model's edge, from the DFT of its response to a 10 ns Gaussian pulse, with the transistor ladder's AC edge at the same code, and prints the model's HD3 for the 1 MHz, 100 mV peak tone.

The table gives the figures of the model bench at each corner in the CI run named in section 2, beside system.hd3_dbc of the same run.

| Corner | Code | Transistor edge, MHz | Model edge, MHz | edge_error_pct (limit +-3) | Model HD3, dBc | system.hd3_dbc, dBc |
|---|---|---|---|---|---|---|
| tt | 13 | 2.5166 | 2.5089 | -0.31 | -55.26 | -52.50 |
| ss_cold | 6 | 2.5370 | 2.5074 | -1.17 | -54.05 | -50.61 |
| ss_hot | 4 | 2.5042 | 2.4776 | -1.06 | -56.60 | -53.40 |
| ff_cold | 25 | 2.5223 | 2.5360 | +0.54 | -53.98 | -51.26 |

The model's HD3 lies 2.7 to 3.4 dB below the transistor ladder's. The model holds no nonlinearity but the units' transfer curves. The model's own edge moved by less than 0.05 percent when the step was halved on the earlier core (records, step_check.csv). The planted fault for the model (tests/faults/l4_lead_length.patch, the C_L4 lead resistors ten times too long) is caught by model_edge in the faults check of the same run.

The records (code sweep, two tones and calibration under master mismatch) are made by `make records` and are committed in doc/records with their own README. The committed model records and the datasheet curves in doc/plots still come from the earlier core (two-tier leaves, 0.2 dB prototype). A `make records` run on this layout stopped at ff_cold on a master transient before the benches repeated such runs with another step limit, so the model records were not written again, and they stand on the open list with the plots.

## 5 Logic

The state machine tune_fsm is checked by a self-checking testbench, a reset test and the stock OpenROAD flow of the kit. Each is a command bench of signoff/faithcutoff.toml that runs once, because no process corner bears on it, and the flow bench times the routed block at the Liberty slow and fast corners itself. `make flow` runs flow/run.sh, which takes rtl/tune_fsm.sv through the flow in $FLOW_HOME (platform ihp-sg13g2) into build/flow. CI runs it ahead of sign-off, because the reset test and the flow bench read its routed netlist, parasitics and reports. The tools are Icarus Verilog 13, Yosys with its slang front end, OpenROAD and OpenSTA.

The logic bench (tb/tb_tune_fsm.sv) compiles rtl/tune_fsm.sv from the project root and drives it with a square-wave master whose period per code follows the array law C(k) = C_nom (0.72 + 0.02 k). It also reruns the master's block simulations at tt through benches/model.py, measures the master model's period at every code, and calibrates against the model. The model steps every nanosecond, so its case runs in a simulation of its own. Every result is compared with a reference search written in the testbench, which follows every branch that a trial with a real count between 130 and 131 can take, and with a window of clock cycles from start to done. Its cases are listed below.

| Case | Checked |
|---|---|
| one sweep per correct code, 0 to 31, and one slower than the target at every code | code, done, osc_en, cycles to done |
| 97-step fine sweep with the decision anywhere between codes | code and cycles against every branch of the reference |
| flat masters at counts of 129.95 and 131.05 | codes 31 and 0 |
| master at a count of 256, the slowest inside the watchdog | code 0, done |
| dead master, master stuck high, master too slow for the watchdog | code 14, done low, osc_en low after exactly 387 cycles |
| master stalled in the count of trial 1, 3 and 5 | the watchdog 320 cycles after that trial began, code 14 |
| start during a calibration, retry after the watchdog | new search from code 16, correct code |
| en dropped in a trial and after done | reset values within 1 ns, then a correct calibration |
| clock stopped while idle and during a trial | outputs held, an end after the restart, then a correct calibration |
| tt table of the master model, from the master's block runs at tt | code and cycles against the reference on the model's measured periods |

The reset test (tb/tb_reset.sv) runs the RTL and the routed netlist with the kit's sg13g2 cell models. Every output bit is unknown before reset, reset is asserted with the clock running, and each bit that is unknown or off its reset value (code 14, done and osc_en low) is counted, during reset and after its release. The planted logic fault (tests/faults/count_watchdog.patch) leaves the watchdog out of the count state, and the logic bench fails on it in 16 checks.

The figures below come from the logic, reset and flow benches of the CI run named in section 2, and from one `make flow` run on 2 cores for the run time.

| Figure | Value | Bench |
|---|---|---|
| logic bench | 149 cases, 1,075 checks, 0 failed | logic |
| code found on the master model at tt | 13 (model counts 94.91 at code 0 and 178.50 at code 31) | logic |
| output bits unknown or off the reset value | 0 on the RTL, 0 on the routed netlist | reset |
| routing, DRC and antenna violations | 0 (detailed router, check_drc on the final layout, check_antennas) | flow |
| worst setup slack, 5% derate | 48.916 ns at slow (1.08 V, 125 C) | flow |
| worst hold slack, 5% derate | 0.093 ns at fast (1.32 V, -40 C) | flow |
| cell area | 5,597.2 um2 in 354 cells, on a 150 x 150 um block | flow |
| power | 58.1 uW at the typical Liberty (1.20 V, 25 C), 16 MHz clock, inputs toggling 0.1 times a cycle | flow |
| flow run time | 74 s of wall time and 1.6 CPU minutes | make flow |

## 6 Use

The main job is a whole-circuit calibration at the typical corner. It builds the co-simulation library, draws and extracts the core, runs the calibration transient with every analog block as transistors, then runs the filter in AC and with a 1 MHz tone at the code found, and prints the code, `done`, the calibration time, the supply current, the edge and its error, the attenuation at 5 MHz, the ripple and HD3:

```
make calibrate
```

The other targets are listed below.

| Target | Action |
|---|---|
| make layout | draws the core into build/gds/core.gds |
| make sim-netlist | extracts the core, merges its fingers and folds its small couplings (signed-off netlist), and joins each bit's unit switches (netlist of the filter's benches) |
| make merge-check | compares the joined netlist with the signed-off one in AC at codes 0, 14 and 31, run by CI |
| make array-steps | writes each drawn array's step per bit into doc/records/array_steps.csv |
| make crossings | runs the ladder at its calibrated code at ss_cold and at both hot crossings into doc/records/crossings.csv |
| make rc-records | extracts the core with wire resistance and writes the series resistance of the array nets and the section's admittances at ss_cold into doc/records |
| make mismatch-contributors | runs the mismatch bench with one device group's mismatch at a time into doc/records/mismatch_contributors.csv |
| make flow | runs the stock OpenROAD flow on tune_fsm into build/flow |
| make test | runs the project's own tests (measurements, finger merge, model, logic readers, co-simulated logic) |
| make signoff | runs `signoff run` on every configuration in signoff/ |
| make records | runs the model bench at every corner and writes the model records into doc/records |
| make plots | draws the datasheet curves into doc/plots from the last sign-off run and the records |
| make layout-picture | draws doc/core_layout.png |

CI runs `.ci/run`, which installs what it uses, builds, runs `make test`, runs the flow, draws and extracts the core, runs `make merge-check`, and then runs `signoff run` on each configuration, printing the CPU minutes of each. One run of `.ci/run` on a clean clone of commit cfcf808 took 2,504 s of wall time on 8 cores and 236.6 minutes of CPU time (218.7 for signoff/faithcutoff.toml and 11.6 for signoff/core.toml), above the 150 CPU minutes that a 2-core machine finishes within 120 minutes, and the overrun stands on the open list. The earlier core took 142 to 159 CPU minutes in its clean-clone runs, but on this machine the first 4 us of its calibration transient at tt took 102 CPU seconds against 106 for the present design, so most of the rise comes from the machine.

## 7 Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with its XSPICE code models and the vlnggen script, Verilator, Icarus Verilog 13, Yosys with its slang front end, OpenROAD, OpenSTA and the OpenROAD flow scripts in $FLOW_HOME, Magic, netgen, KLayout with its Python module ($PYTHON_EXE), Python 3 with NumPy and pytest (and matplotlib for `make plots`), and the IHP SG13G2 kit in $PDK_ROOT. `signoff` judges the project and is not part of it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending, with its reason.

## 8 Layout

The core is drawn by scripts/core_layout.py with the kit's PCells and explicit wires. The four arrays (C1, C_L2, C_A and C_B) are built of equal unit capacitors of each array's own size and are placed point-symmetric about one centre in the column pattern c1 ca cl2 cb cb cl2 ca c1, inside a ring of dummy units tied to vss. Every unit of a bit has its own switch in its grid slot, so a bit node is a Metal5 tab and one via stack, and the code lines run along the columns on Metal4. Each column carries a TopMetal2 strap per side over the switches, the straps land on TopMetal1 collectors fed from the middle of the grid, and the channel tracks of the array nets and of X2 and V3 are shunted by TopMetal1 straps. The seven units and four CMFB amplifiers stand in one row, master and section interleaved, with a dummy device at each end. Each unit is a compact leaf: each half-circuit one stack of rows, the input pair in common centroid with dummies at its ends, the degeneration as interleaved segments beside the pair sources, short Metal2 buses between rows and only the ports rising to the edge. The fixed part of each array is trimmed on the extraction, C1 and C_L2 by the admittance of their section nodes at tt and C_A and C_B by the master at code 14 (failure note on the ripple and span at ss_cold).

The figures of the drawn core are listed below, from the extraction of commit 1b51726 (`make sim-netlist` and `signoff run signoff/core.toml`).

| Figure | Value |
|---|---|
| size | 687.4 x 417.4 um |
| DRC (KLayout, the kit's deck) | no violation |
| LVS (Magic and netgen) | 758 devices and 23 ports match |
| wiring capacitance | 14.69 pF in 5,694 capacitors |
| inner wiring of one unit, of one CMFB amplifier (scripts/inner_wiring.py) | 68.6 fF and 9.3 fF (204.5 and 26.8 fF with the two-tier leaves), against an aim of 40 fF a unit |
| leaves | unit 46.6 x 44.6 um, CMFB amplifier 29.4 x 21.6 um |
| bit steps of the drawn arrays (make array-steps) | 0.972 to 0.979 of the ideal step per unit in every bit of every array |
| series resistance of the array nets from their feeds, RC extraction (make rc-records) | 1.5 to 1.6 ohm a side against 4.9 to 7.1 ohm, 65 to 125 ohm from the units' and the lead's terminals |
| devices simulated | signed off: 384 transistors (808 fingers merged), 338 MIM units, couplings below 0.1 fF folded to vss. Filter benches: 176 transistors, each bit's unit switches joined |

![core layout](doc/core_layout.png)

## 9 Notes on the simulations

The ladder's operating point does not converge by gmin or source stepping from power-up. The system, noise, model and span benches settle each code by a 20 us power-up transient and solve the operating point by Newton from that state, and with the local bit switches the AC runs of the system and span benches reach it by Newton at ss_cold too. The offset bench takes its figure from the settled transient, and the mismatch bench starts every analysis from a 20 us transient and checks that the master had stopped drifting. The core bench of signoff/core.toml still takes ngspice's transient fallback for its operating point, because the master is idle there until 1 us and its inner nodes and the open bit nodes are held only by leakage, and the sign-off run notes it.

The calibration transient runs ngspice's default truncation tolerance for circuits with XSPICE devices. The clk pin carries no estimated wire capacitor, because in the calibration it reaches only the co-simulated logic, and a 20 fF load behind the 100 ohm source made every clock edge stiff (72,683 timepoints at tt against 43,920 without it). The clock has 4 ns edges. A calibration that stops with 'timestep too small' is repeated on a shifted time grid, and the system bench prints the number of attempts.

The core is signed off in signoff/core.toml on its extraction with the fingers merged (384 transistors). Every bench of signoff/faithcutoff.toml simulates that netlist with each bit's unit switches and bit nodes also joined (176 transistors), because the unit switches double the calibration's time and the sign-off command takes a simulated netlist only where it matches the schematic unit by unit. `make merge-check` runs in CI after the extraction and compares the two in AC at codes 0, 14 and 31 for every drawn array, within 0.1 percent (failure note on the simulation time of the unit switches). Both netlists fold every coupling below 0.1 fF to vss on its two nets, which cut the core bench from 8.5 to 3.0 CPU minutes and moves the drawn arrays by at most 0.13 percent against Magic's netlist (failure note on the small couplings).

The master's loop margins (its common-mode loops and a section unit's booster) are taken in copies of the schematic core, because the extracted core is one flat netlist with no instance to open. Every other master figure comes from the extracted core.

The master settles at 157 to 187 mV peak differential over the corners. The target count of 131 came from the extracted master at tt, and the core's fixed parts are trimmed so that the master at code 14 stays at 1.929 MHz there (count 132.68). The calibration at tt lands at code 13 with the edge 1.31 percent low.

