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
     - unit bench (gain_db at every corner), edge row at every corner, model_edge (pending)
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
     - edge row at every corner, logic bench sweeps (pending)
   * - 6
     - A stalled master leaves osc_en high and the machine waiting.
     - medium
     - A 320-cycle watchdog per trial returns the code to 14, drops osc_en and keeps done low.
     - co-simulation smoke test (stuck oscillator), logic bench and logic fault (pending)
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
     - The mean ratio of the extracted core is to be compared with the schematic's, the target count corrected by the difference, and the edge row rerun with the extracted core.
     - pending: the core layout is not drawn yet

4 Open points of the first cut
==============================

The master settles at 147 mV peak differential at tt and between 135 and 159 mV over the corners, not near 60 mV. A MOS-pair limiter that must exceed a full damping unit at small signal cannot compress below about 100 mV, and in trial runs its frequency fell by about 3 percent for every 30 mV of amplitude in that range. The target count of 133 absorbs the shift at tt, and the edge stays between 2.528 and 2.597 MHz over the four corners on the schematic.
