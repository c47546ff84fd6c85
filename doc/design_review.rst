==========================
faithcutoff design review
==========================

1 Scope
=======

The plan of faithcutoff was reviewed before circuit design by reviewers who had only the specification and the plan, and again later on a second reading. Each finding below names its failing case, its severity, the fix that went into the design, and the test or run that covers it. A finding whose test needs a part that is not built yet is marked pending, and stands in the open list of the sign-off configuration.

2 Findings on the plan
======================

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Losses that the master cannot see move the 0.3 dB edge inward, since the last ripple peak falls below the line. Switches at Ron = 1/(100 w C) or uncascoded units moved the edge by up to 23 percent.
     - high
     - Regulated cascodes give a unit gain G r_out of 63.6 to 68.9 dB. Shunt switches are sized for Ron below 1/(1000 w C) at 3.2 MHz.
     - unit bench (gain_db at every corner), edge row at every corner, model_edge (the model holds every unit's output conductance and every array's loss)
   * - 2
     - Floating array switches at minimum length are below threshold at ss_cold, and a series switch midpoint had no DC path.
     - high
     - Shunt arrays switch to vss. The C2 and C4 arrays put an L = 0.5 um switch at the node end, sized for Ron below 1/(300 w C) at ss_cold.
     - span bench (ratio and the on-resistance of the largest switch of each kind), edge row at ss_cold
   * - 3
     - HD3 was budgeted for one unit, but the ladder's units add nearly in phase at 3 MHz.
     - medium
     - Single input unit and -6 dB passband gain. HD3 is judged on the whole ladder.
     - hd3 row at every corner
   * - 4
     - A limiter at 150 mV compresses Gm, so the master runs below G/(2 pi C) and a target from G/(2 pi C) lands the edge 4 percent high.
     - medium
     - The target count comes from the master's simulated transient frequency at tt. The amplitude is still 147 mV, not the planned 60 mV (section 4).
     - master bench, function_typ and edge rows
   * - 5
     - A target of nominal count plus one does not centre a truncating search.
     - medium
     - Target = count at the ideal code + half a code step + half a count.
     - edge row at every corner, logic bench (synthetic sweeps against a reference search)
   * - 6
     - A stalled master leaves osc_en high and the machine waiting.
     - medium
     - A 320-cycle watchdog per trial returns the code to 14, drops osc_en and keeps done low.
     - co-simulation smoke test (stuck oscillator), logic bench (dead, stuck and slow oscillator, stalls in every trial), logic fault (count watchdog removed)
   * - 7
     - One CMFB loop per unit let several loops fight over one node.
     - medium
     - One CMFB amplifier per node drives the load gates of every unit on that node.
     - cmfb bench (pm_deg, worst of V1 and X2 at codes 0 and 31)
   * - 8
     - The whole-circuit transient costs 30 timepoints per clock period, and a fault aimed at it would rerun it at every corner.
     - medium
     - The calibration run stops a few microseconds after done. HD3 comes from a filter-only transient. The planted circuit fault aims at the span bench.
     - CI wall time in the README, timepoint count printed by the system bench

3 Findings of the second reading
================================

The second reading found the three cases below, each checked by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - At code 0 a node's common-mode load shrinks to its parasitics, because the fixed MIM floats between p and n, so the CMFB loop crosses over faster than at the reset code.
     - medium
     - Each shunt array keeps 0.24 C per side of its fixed MIM to vss, and the sense devices are 5 um long. X2 at code 0 is the worst case.
     - cmfb bench at codes 0 and 31 on V1 and X2 (pm_deg)
   * - 10
     - Passband ripple had no figure, and excess phase in the units raises the last ripple peak while the edge hardly moves. The first ladder had 0.53 dB of ripple for this reason.
     - medium
     - Phase-lead resistors in series with the gyrator arrays, and a 0.2 dB prototype that leaves margin. The ripple figure is the peak to valley from 100 kHz to the last peak below the edge, because the edge itself sits 0.3 dB down by definition.
     - ripple row (system.ripple_db, at most 0.3 dB) at every corner
   * - 11
     - Layout parasitics that load the master more than the section shift the mean master-to-section ratio, which the sigma row cannot see, and move the edge.
     - medium
     - The extracted wiring of each array node, within the units included, is taken off that array's fixed part, so the extracted master gives 1.9320 MHz at code 14 and tt against 1.9302 MHz for the schematic with the estimated loads. The mean master-to-section ratio of two extracted samples is 0.759, 0.32 percent above the schematic's 0.757. The target count of 131 comes from the extracted master at tt.
     - core row master_code14 (core configuration), mismatch row on the extracted core, edge row at every corner with the extracted core in the calibration

4 Findings of the review of the first cut
=========================================

The first cut was reviewed once it calibrated at every locked corner. The findings and their fixes are listed below. Figures named as single-bench runs come from `signoff sim` of one bench at one corner while designing, on the schematic unless they say extracted. Figures of the rows come from the sign-off run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - At ff MOS with low R and C, 70 C and 1.14 V the unit's G r_out was 59.2 dB, because the pair and its cascode each had only 0.11 V of the pair's Vgs.
     - medium
     - The booster current source doubled (0.6/0.5 um, 1.2 uA), so the pair keeps 0.13 V. Load degeneration 20 um and the CMFB replica resistor 75 um keep the load headroom. The PMOS cascode gate line takes most of its drop on a weak diode, so it follows R by 34 mV instead of 61 mV. The worst grid point is 60.16 dB.
     - unit_gain_ends row (unit bench at -10 and 70 C, 1.14 and 1.26 V, from every corner), unit_gain row
   * - 13
     - No bench showed the stability of the master's two common-mode loops or of the units' booster loops.
     - medium
     - The master bench opens the node A and B sense inputs and one section booster in copies of the schematic core and prints the worst margin of each kind. A flat extracted core holds no instance to open, so these margins are schematic figures.
     - master_cm_pm and booster_pm rows (single-bench runs: 73.0 to 78.4 and 69.6 to 72.1 degrees over the locked corners)
   * - 14
     - Master node A sat 40 to 70 mV below vcm, because its CMFB held only 12 to 16 dB against the limiter's 10 uA.
     - medium
     - Two rppd-degenerated copies of the unit load feed the limiter, so the CMFB only trims. Node A now stays within 12.5 mV. Node B keeps the CMFB's own error of 22 mV at ss_cold, and three attempts at it failed (failure note on the master node B common mode).
     - master_cm row, open with its reason
   * - 15
     - The C2 series switch of bit 4 had 234 and 244 ohm at ss_cold and ss_hot against 206 ohm.
     - low
     - Switch width per pF 70 um. Bit 4 now has 173 and 183 ohm.
     - span bench on-resistance (ron_series_ohm)
   * - 16
     - The offset, span and mismatch decks reached their operating point only through the transient fallback.
     - medium
     - Span writes a settled 20 us power-up as nodesets and solves the operating point from them. Offset takes its figure from a settled transient. Mismatch starts every analysis from a 20 us transient and fails if the master drifts by 20 uV or more before it starts. The offset sigma is 2.83 mV over 30 samples.
     - offset and tuning_span rows, mismatch row with its drift check
   * - 17
     - The master's frequency falls about 3 percent for 30 mV of amplitude, and no figure printed the edge error.
     - medium
     - The system bench prints edge_error_pct. The limiter is undegenerated, so the amplitude is its tail current over the damping conductance. It settles at 150 to 185 mV, larger than before, and the section edge over the master frequency now spans -0.08 to +0.64 percent over the locked corners at code 14 (single-bench runs).
     - edge_error_pct beside the edge row at every corner
   * - 18
     - CI cost about 165 CPU minutes and the calibration 72,683 timepoints.
     - high
     - The clk pin carries no wire capacitor (it reaches only the co-simulated logic), the clock has 4 ns edges, start comes at 1 us and the run stops 1.5 us after done. The calibration at tt took 39,411 timepoints on the schematic core. The master bench runs on the core.
     - points printed by the system bench (39,810 at tt with the extracted core), CPU minutes printed by CI (127.1 for one clean-clone run)
   * - 19
     - The core's LVS schematic held ideal wire-load capacitors inside the leaf cells.
     - high
     - Leaf cells hold devices only. Port loads moved to the ladder, and the drawn core takes its wiring from extraction.
     - lvs of the core configuration
   * - 20
     - The limiter's conductance was set by a weak-inversion pair while the damping unit's follows rppd, so at hot crossings with low R the master settled at 123 to 126 mV.
     - high
     - The undegenerated limiter above a tail of 10 uA sets the amplitude by current. The master settles at 150 to 152 mV and starts in 0.72 to 0.75 us at the hot crossings with low R and C.
     - master_start row, crossed-corner runs in section 5
   * - 21
     - The rppd phase lead follows R and C while the units' excess phase follows MOS and temperature, so the ripple rose where they part.
     - medium
     - The doubled booster current cut the excess phase (-0.12 degrees at tt), and the leads became 38 and 25 ohm a side. The ripple holds at the locked corners. At ff MOS with low R and C, 70 C and 1.14 V it is still 0.455 dB. An rsil lead held every crossing but is not taken yet (failure note on the hot-crossing ripple).
     - ripple row at every locked corner, crossing listed as open
   * - 22
     - A model fed by 32 master transients a corner costs 115 CPU minutes.
     - high
     - The model bench runs the master on the extracted core at codes 0, 14 and 31 only, 2.5 us each from near its final amplitude, and takes every array's capacitance per code from one AC run with alter. Between the three codes the master's period follows the arrays' capacitance. The planted model fault reruns only this bench.
     - model bench (about 68 s of CPU time a corner, model_edge -0.94 to +0.67 percent at the four corners), planted fault l4_lead_length
   * - 23
     - A logic bench at tt alone cannot use frequency tables of the other corners.
     - medium
     - The logic bench runs the master model with the tt table from its own block runs at tt, and synthetic frequency sweeps whose correct codes run from 2 to 29, each checked against a reference search written in the testbench.
     - logic bench (logic_bench row, 149 cases and no failure at tt)
   * - 24
     - A linear model shows no two-tone product.
     - medium
     - Each unit of the model carries its transfer curve from a DC sweep at the same corner, and the model bench prints the model's HD3 for the 1 MHz, 100 mV peak tone beside the system bench's.
     - model bench (hd3_dbc -53.92 to -56.07 dBc against -50.35 to -52.52 dBc on transistors), two-tone records in doc/records

5 Findings of the review of the drawn core
==========================================

The drawn core was reviewed once the model, the logic and the datasheet stood. The findings and their fixes are listed below. Single-bench figures come from `signoff sim` of one bench at one corner on the extracted core, and the rows' figures from the sign-off run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Each drawn unit carried about 200 fF of wiring on its inner nets, one Metal3 track a net across the leaf, which cost about 0.09 dB of ripple at ss_cold and kept the rest of the ladder from being drawn with that leaf.
     - high
     - Compact leaves: each half-circuit one stack, the pair in common centroid with dummies, degeneration segments beside the sources, short Metal2 buses between rows. The unit's inner wiring fell from 204.5 to 68.6 fF and the CMFB's from 26.8 to 9.3 fF. The 40 fF aim is missed, because the fingers' own stripes hold most of what is left, and it stays on the open list. The undrawn units and amplifiers of the ladder and the model's unit carry the drawn leaf's inner wiring per net as estimated loads.
     - inner wiring per unit from the extraction (scripts/inner_wiring.py, README layout table); ripple and span rows with the extracted core
   * - 26
     - One switch per bit and side below the grid left each bit node across the grid, 25 to 215 fF in series with an open bit, so the drawn arrays stepped 0.56 to 0.94 LSB and the span had no figure at ss_cold.
     - high
     - A switch beside every unit capacitor, 13 um per pF of the unit's side capacitance, with the gate lines along the columns. Every bit of every drawn array steps 0.972 to 0.979 of its ideal step per unit, the same in every bit.
     - make array-steps (doc/records/array_steps.csv); tuning_span at every corner
   * - 27
     - Capacitance-only extraction hid 190 to 300 ohm of series resistance on the array nets.
     - high
     - TopMetal2 straps over each column and TopMetal1 collectors fed from the grid's middle, TopMetal1 straps along the channel tracks of the array nets and of X2 and V3. From the feed each array net sees 1.5 to 1.6 ohm against limits of 4.9 to 7.1 ohm. The section's nodes still see 65 to 125 ohm from the units' terminals, through the leaves' port risers and stubs, and the RC records give the loss this adds at ss_cold.
     - make rc-records (doc/records/series_resistance.csv, doc/records/rc_core.csv); the master at code 14 on the RC extraction is open
   * - 28
     - The drawn core held the hot crossing at ff MOS, low R and C, 70 C, 1.14 V only through its inner wiring's loss.
     - medium
     - The prototype moved to 0.1 dB of ripple, scaled to 0.3 dB at 2.55 MHz, with the phase leads kept. On the extracted core with the units' inner wiring taken out, the 0.2 dB prototype gave 0.241 and 0.346 dB at ss_cold and at that crossing, and the 0.1 dB prototype 0.153 and 0.230 dB. Attenuation at 5 MHz falls from about 49 to about 46 dB.
     - make crossings (doc/records/crossings.csv): ladder AC at the calibrated code at ss_cold and at both hot crossings; ripple row at every corner
   * - 29
     - A switch per unit grows the simulated core from 176 to 384 transistors and doubles the calibration's time.
     - high
     - The sign-off command takes a simulated netlist only where it matches the schematic unit by unit, so the core's own configuration signs off the netlist with every switch, and the filter's configuration simulates the one with each bit's switches and bit nodes joined as a netlist of its own. Couplings below 0.1 fF are folded to ground on both nets. The join stays on the open list as a tool item.
     - make merge-check in CI (joined against signed-off netlist in AC at codes 0, 14 and 31, within 0.1 percent); CPU minutes printed by .ci/run
   * - 30
     - The mismatch bench's eight counted periods ended at 6.3 to 6.5 us in a 6.5 us run, so a master 2 percent slow gave no figure.
     - medium
     - The run lasts 7.6 us, which leaves a figure for a master up to 15 percent slow.
     - mismatch row; a draw with other seeds is not run yet and stays on the open list

6 Crossed corners
=================

Each block's shortest bench ran once at the crossings below, outside CI, on the schematic. The ripple is the ladder's AC at the code that centres the edge, on the cells as drawn. The other figures come from the cells before the leaf wire loads moved. Every figure not listed held its row.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Crossing
     - Figure
     - Limit
     - Result
   * - ss MOS, low R and C, -10 C, 1.14 V
     - master node B common mode 16.5 mV
     - 15 mV
     - fails, open
   * - ff MOS, low R and C, 70 C, 1.14 V
     - ripple 0.158 dB at the calibrated code 20 with the compact leaves and the 0.1 dB prototype (make crossings, extracted core), 0.455 dB before on the schematic. Master node A 15.65 mV before the bias change, not run again
     - 0.3 dB, 15 mV
     - ripple holds, node A open
   * - ff MOS, high R and C, 70 C, 1.26 V
     - unit 60.32 dB, ripple 0.145 dB at the calibrated code 6 with the compact leaves and the 0.1 dB prototype (make crossings, extracted core)
     - 60 dB, 0.3 dB
     - holds
   * - ff MOS, high R and C, 70 C, 1.14 V
     - unit 60.18 dB with the cascode gate line on a weak diode (56.7 dB before)
     - 60 dB
     - holds
   * - sf MOS, typical R and C, -10 C, 1.14 V
     - master node B common mode 22.97 mV
     - 15 mV
     - fails, open
   * - fs MOS, typical R and C, -10 C, 1.14 V
     - every figure within its row
     - as each row
     - holds
