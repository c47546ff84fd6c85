=====================
faithcutoff datasheet
=====================

1 Description
=============

faithcutoff is a fifth-order elliptic gm-C lowpass channel filter for the 2 MHz low-IF receiver of a wrist-worn chip, on IHP SG13G2 with 1.2 V sg13_lv devices. The passband edge is 2.55 MHz, where the gain is 0.3 dB below its 100 kHz value, and the passband ripple is below 0.3 dB. The filter tunes itself. A master oscillator built from the same transconductor and capacitor-array cells is locked to a 16 MHz reference by a five-step frequency-locked successive approximation, and the 5-bit code it finds is applied to every capacitor array of the filter.

Features:

- doubly terminated elliptic ladder of eleven 50 uS transconductors and seven 5-bit MIM capacitor arrays
- master-slave tuning by capacitance, resolved in about 50 us after a rising ``start``
- 0.37 mA from 1.2 V after calibration, with the master and the comparator off (analog blocks and code buffers, without the tuning logic, whose clock keeps running after ``done``)
- drawn and extracted core (the master beside the first gyrator section), clean in DRC and LVS
- tuning logic in SystemVerilog, through the kit's stock OpenROAD flow on sg13g2_stdcell

The figures of this datasheet come from one run of the project's CI on a clean clone of commit cfcf808, which runs every bench at the four sign-off corners. Each figure says whether it comes from a schematic, from the extracted core or from the model. One own row is not met at ss_cold (the master's node common mode) and is listed in section 6. The curves of section 10 still come from the earlier core with the two-tier leaves and the 0.2 dB prototype.

2 Changes from the 1.8 V design
===============================

faithcutoff carries the channel filter of F. Beffa, "A Low-Power CMOS Bluetooth Transceiver" (ETH Zurich, 2003), section 6.7, from a 0.18 um, 1.8 V process to 1.2 V devices on SG13G2. The table below sets the two designs side by side, with the reason for each change.

.. list-table::
   :header-rows: 1
   :widths: 16 26 28 30

   * - Item
     - 1.8 V design
     - faithcutoff
     - Reason
   * - supply
     - 1.8 V, 0.18 um CMOS
     - 1.14 to 1.26 V, sg13_lv devices
     - the wearable chip's core supply
   * - tuning
     - transconductance, by the units' bias current
     - capacitance, 5-bit binary MIM arrays on every node
     - a degenerated pair's Gm sits near 1/R at 1.2 V and hardly follows its tail current
   * - tuning loop
     - analog PLL around a 6.5 MHz replica VCO
     - digital frequency-locked successive approximation around a master near 2 MHz
     - a charge-pump loop filter has no headroom at 1.2 V, and a held code needs no loop between calibrations
   * - unit
     - MOS-linearised pair, uncascoded, 140 uS
     - rppd-degenerated NMOS pair with regulated NMOS cascodes and cascoded PMOS loads, 50 uS
     - the master cannot see the ladder's losses, so each unit needs a gain G r_out of 60 dB or more
   * - prototype
     - 0.3 dB ripple
     - 0.1 dB ripple with the stopband edge of the 0.3 dB design, scaled to 0.3 dB at 2.55 MHz
     - the 0.3 dB prototype's own minima sit on the limit, and the units' excess phase adds up to about 0.2 dB at the hot corners
   * - input
     - 10 dB amplifier ahead of the filter
     - one input unit, -6 dB passband gain
     - third-order distortion of the units adds nearly in phase along the ladder
   * - common mode
     - 1.2 V from a bandgap
     - vcm near vdd/2 from the bias block
     - headroom of the input pairs at 1.14 V

3 Block diagram
===============

The ladder, the master and the logic are connected as shown below.

::

               +-------------------------------- ladder --------------------------------+
   inp, inn -->| Gin  C1  [gyrator L2 || C2]  C3  [gyrator L4 || C4]  C5  termination   |--> outp, outn
   (2 kohm)    | term.      (core: master and L2 section)                                |    (0.5 pF a side)
               +----------------------^----------------------------------------------------+
                                      | b4..b0 (every array, through sg13g2 buffers)
   clk 16 MHz -->[ tune_fsm ]<-- osc --[ comparator ]<--[ master: two integrators, damping,
   start, en  -->[   (SV)   ]-- osc_en ------------------>  limiter, C_A, C_B, precharge   ]
   ibias 10 uA -->[ bias: cascoded PMOS mirror, bias lines, vcm = vdd/2 ]--> every tail

Each inductor of the prototype is a gyrator of two units and an array, the terminations are units in unity feedback, and every array is C(k) = C_nom (0.72 + 0.02 k). A phase-lead rppd resistor in series with the C_L2 and C_L4 arrays cancels the gyrators' excess phase. One CMFB amplifier per node drives the load gates of every unit on that node.

4 Pins
======

The pins of the top level are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - differential IF input from a 2 kohm source, common mode 0.6 V
   * - outp, outn
     - out
     - filtered differential output, for a load of 0.5 pF a side
   * - clk
     - in
     - 16 MHz reference
   * - ibias
     - in
     - 10 uA bias current, sunk from the pin
   * - en
     - in
     - enable, low resets the logic and turns off every current
   * - start
     - in
     - a rising edge starts a calibration
   * - code4..code0
     - out
     - tuning code
   * - done
     - out
     - calibration finished
   * - vcm
     - out
     - common-mode reference
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

5 Operating conditions
======================

The filter is specified over the conditions below. The corners of the sign-off runs pair these ends with the kit's process corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - supply vdd
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - temperature
     - -10 C
     - 27 C
     - 70 C
   * - reference clock
     -
     - 16 MHz
     -
   * - bias current
     -
     - 10 uA
     -
   * - source resistance, differential
     -
     - 2 kohm
     -
   * - load capacitance, each output
     -
     - 0.5 pF
     -

The sign-off corners are tt (tt MOS, 1.2 V, 27 C), ss_cold (ss MOS with high R and C, 1.14 V, -10 C), ss_hot (ss MOS with high R and C, 1.14 V, 70 C) and ff_cold (ff MOS with low R and C, 1.26 V, -10 C).

6 Electrical characteristics
============================

The table below gives every row of the specification and the design's own rows, with the limit, the worst figure over the corners and the corner where it occurs. Corners are named as in section 5. The source column says which netlist made the figure: extracted means a bench whose core is the extracted layout, schematic means schematic blocks with junction areas and estimated wire loads. Every figure comes from the CI run named in section 1 unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 26

   * - Parameter, conditions
     - Limit
     - Worst
     - Corner
     - Source
   * - passband edge (0.3 dB below 100 kHz), code from the whole-circuit calibration at the same corner, in AC
     - 2.448 to 2.652 MHz
     - 2.5042 and 2.5370 MHz
     - ss_hot, ss_cold
     - extracted, system bench
   * - edge error against 2.55 MHz
     - +-4 %
     - -1.79 %
     - ss_hot
     - extracted, system bench
   * - passband ripple, 100 kHz to the edge
     - 0.3 dB
     - 0.166 dB
     - ss_cold
     - extracted, system bench
   * - attenuation at 5 MHz from the 100 kHz gain
     - at least 30 dB
     - 45.89 dB
     - ff_cold
     - extracted, system bench
   * - passband gain at 100 kHz
     -
     - -6.11 to -5.98 dB
     - all
     - extracted, system bench
   * - HD3, 1 MHz tone, 100 mV peak differential
     - at most -40 dBc
     - -50.61 dBc
     - ss_cold
     - extracted, system bench
   * - integrated output noise, 10 kHz to 2.55 MHz, 70 C, from .noise
     - at most 200 uVrms
     - 108.8 uVrms
     - ss_cold and ss_hot at 70 C
     - extracted, noise bench
   * - supply current after calibration, master and comparator off
     - at most 0.65 mA at tt
     - 0.367 mA (0.319 to 0.392 over the corners), analog blocks and code buffers, without the tuning logic, whose clock keeps running after ``done``
     - tt
     - extracted, system bench
   * - differential output offset, sigma of 30 fixed-seed samples
     - at most 6 mV
     - 2.41 mV
     - tt
     - extracted, offset bench
   * - master-to-section frequency ratio, sigma/mean of 30 fixed-seed samples
     - at most 1.0 % (stretch 0.5 %)
     - 0.64 % (stretch missed)
     - tt
     - extracted with each bit's switches joined, mismatch bench
   * - tuning span, edge at code 0 over edge at code 31
     - at least 1.667
     - 1.891
     - ff_cold
     - extracted, span bench
   * - calibration time, ``start`` to ``done``
     - at most 70 us
     - 54.34 us (49.15 at tt)
     - ss_hot
     - extracted, system bench
   * - CMFB phase margin, lightest and heaviest node
     - at least 60 deg
     - 65.1 deg
     - ff_cold
     - schematic, cmfb bench
   * - master start-up to 10 % of final amplitude
     - at most 3 us
     - 0.94 us
     - ss_hot
     - extracted, master bench
   * - master common-mode loop phase margin
     - at least 60 deg
     - 73.6 deg
     - ff_cold
     - schematic core, master bench
   * - unit booster loop phase margin
     - at least 60 deg
     - 69.6 deg
     - ff_cold
     - schematic core, master bench
   * - master node common mode from vcm while oscillating
     - at most 15 mV
     - 17.80 mV (missed)
     - ss_cold
     - extracted, master bench
   * - unit DC gain G r_out, -10 and 70 C, 1.14 and 1.26 V
     - at least 60 dB
     - 60.16 dB
     - ff_cold at 70 C, 1.14 V
     - schematic, unit bench
   * - vcm
     - 0.56 to 0.65 V
     - 0.569 and 0.629 V
     - ss_hot, ff_cold
     - schematic, bias bench
   * - comparator duty cycle, 60 mV peak at 2 MHz
     - 40 to 60 %
     - 51.4 %
     - ff_cold
     - schematic, comparator bench
   * - model edge against the transistor edge at the same code
     - +-3 %
     - -1.17 %
     - ss_cold
     - model and extracted, model bench
   * - master frequency at codes 0, 14 and 31
     -
     - 2.698, 1.929, 1.434 MHz at tt
     - tt
     - extracted, master bench
   * - master amplitude, peak differential
     -
     - 158 to 187 mV
     - ff_cold, ss_hot
     - extracted, master bench

The noise figures come from .noise in ngspice, which has no periodic noise analysis, with the master and comparator off. Every AC, tone and noise run solves its operating point by Newton from a settled state, at ss_cold too.

The one missed row has the cause below, recorded with its attempts. The master's node B sits 17.80 mV above vcm at ss_cold, the CMFB amplifier's own error there. Four attempts failed, and the best, a fixed share drawn from a replica of one unit half, meets the row on the schematic core but its loop deck finds no operating point at ss MOS and -10 C.

7 Power-up and calibration
==========================

The filter runs at the reset code 14 as soon as ``en`` is high. A rising ``start`` turns on the master and the comparator and starts the search, and ``done`` rises when the code is held. The master and the comparator are then off, and the held code stays until ``en`` falls or ``start`` rises again. The code is found for the supply and temperature of that calibration. With the code held, a change of temperature across the operating range moves the edge out of its +-4 percent band, so ``start`` must be raised again after the temperature or the supply has changed. ``en`` low resets the logic and turns off every current.

The calibration takes the steps below, counted in cycles of the 16 MHz clock. A trial takes 18 master periods, about 9 us at code 14.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Step
     - Length
     - Action
   * - input synchronisers
     - 2 to 3 cycles
     - ``start`` rise detected
   * - master settling
     - 64 cycles (4 us)
     - code 16, master and comparator on
   * - each of five trials
     - 2 master periods skipped, 16 counted
     - bit kept while the count of clock cycles is below 131
   * - watchdog
     - 320 cycles a trial
     - code back to 14, ``osc_en`` low, ``done`` stays low
   * - end
     - after bit 0
     - code held, ``done`` high, ``osc_en`` low

In the whole-circuit runs ``start`` rises 0.8 us after ``en``, and the calibration time from ``start`` to ``done`` is given in section 6.

8 Tuning logic
==============

The tuning logic is one 16 MHz clock domain, synthesised and placed and routed by the kit's stock OpenROAD flow on sg13g2_stdcell (``make flow``). The flow repairs timing at the slow and fast Liberty corners together, and the flow bench then times the routed block at each corner alone with a 5 percent derate. The table gives the figures of the logic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - clock
     - 16 MHz (62.5 ns)
     - constraint
   * - worst setup slack, slow corner (1.08 V, 125 C), 5 percent derate
     - 48.92 ns
     - flow bench
   * - worst hold slack, fast corner (1.32 V, -40 C), 5 percent derate
     - 0.093 ns
     - flow bench
   * - routing, DRC and antenna violations
     - 0
     - flow bench
   * - cell area
     - 5,597 um2 in 354 cells
     - flow bench
   * - power at 16 MHz, typical Liberty (1.20 V, 25 C), inputs toggling 0.1 times a cycle
     - 58.1 uW
     - flow bench, OpenSTA
   * - output bits unknown after reset, RTL and routed netlist
     - 0
     - reset bench, Icarus
   * - failed checks of the self-checking bench
     - 0 of 1,075 checks in 149 cases
     - logic bench, Icarus

The logic's area is a 150 x 150 um block because the stock power ring needs a core of about 100 um. The cells themselves take 5,597 um2.

9 Layout
========

The core holds the master beside the first gyrator section (the L2 gyrator with the C1 and C_L2 arrays), because the tuning rests on their matching. It is drawn by one klayout.db script with the kit's PCells and explicit wires (``make layout``), clean in DRC with the kit's KLayout deck and in LVS with Magic and netgen, and extracted with capacitance only. The table gives its figures, from the extraction of the commit that the README names.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - size
     - 687.4 x 417.4 um
   * - DRC
     - no violation
   * - LVS
     - 758 devices and 23 ports match
   * - extracted wiring
     - 14.69 pF in 5,694 capacitors
   * - inner wiring of one unit, of one CMFB amplifier
     - 68.6 fF and 9.3 fF
   * - bit steps of the drawn arrays
     - 0.972 to 0.979 of the ideal step per unit in every bit
   * - series resistance of the array nets from their feeds, RC extraction
     - 1.5 to 1.6 ohm a side (limits 4.9 to 7.1 ohm)
   * - devices simulated
     - 384 transistors (808 fingers merged) in the signed-off netlist, 176 with each bit's unit switches joined for the filter's benches

The four arrays (C1, C_L2, C_A and C_B) are built of equal unit capacitors of each array's own size and placed point-symmetric about one centre in the column pattern c1 ca cl2 cb cb cl2 ca c1, inside a ring of dummy units tied to vss. Every unit has its own switch beside it, and the array nets run on TopMetal straps fed from the grid's middle. The seven units and four CMFB amplifiers are compact leaves in one row, master and section interleaved, with a dummy device at each end. The rest of the ladder, the bias, the comparator and the logic are not drawn yet, and the undrawn units carry the drawn unit's inner wiring as estimated loads. On an RC extraction the section's nodes still see 65 to 125 ohm from the units' and the X2 lead's terminals, which raises the X2 node's loss at ss_cold from 0.18 to 0.73 uS, so the leaves' ports need wider risers before the whole filter is drawn.

.. image:: core_layout.png
   :width: 100%

10 Typical curves
=================

The curves below are drawn by ``make plots`` from the sign-off run named in section 6 and from the model records. The response, passband, calibration and mismatch curves come from transistor benches with the extracted core, the edge against code, the two-tone records and the calibration spread from the model.

The response at the calibrated code of each corner, from the system bench's AC run, is shown below.

.. image:: plots/response.png
   :width: 80%

The passband near the edge, with the 0.3 dB line and 2.55 MHz marked, is shown below.

.. image:: plots/passband.png
   :width: 80%

The edge against code from the model at every corner is shown below, with the span bench's transistor edges at codes 0 and 31 as dots where that bench gave them.

.. image:: plots/edge_code.png
   :width: 80%

The whole-circuit calibration at tt, with the code lines, ``start``, ``done`` and the supply current, is shown below. The spikes on the supply current are the code lines switching.

.. image:: plots/calibration.png
   :width: 80%

The master-to-section frequency ratio of the 30 fixed-seed mismatch samples is shown below.

.. image:: plots/mismatch.png
   :width: 80%

The two-tone records of the model are shown below: the third-order product at 2 MHz of equal tones at 5 and 8 MHz referred to the input, as in the Bluetooth intermodulation test, and the in-band product of tones at 1.0 and 1.2 MHz.

.. image:: plots/two_tone.png
   :width: 90%

The edge error after calibration over 1000 draws of the master frequency with the specification's 1.0 percent sigma, from the model and the tuning logic's search, is shown below.

.. image:: plots/calibration_spread.png
   :width: 80%
