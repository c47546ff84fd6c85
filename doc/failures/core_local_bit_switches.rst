Local bit switches and strapped arrays of the drawn core
========================================================

The drawn core now has a switch beside every unit capacitor of a bit, its gate lines b0 to b4 and vss on Metal4 along each grid column, and each array net on TopMetal2 straps over the switches, TopMetal1 collectors under the grid, a TopMetal2 feed from the middle of the grid and a TopMetal1 strap along the row.
Four tries on the way did not work as first drawn, and one figure stays open.

1 Joined bit nodes refused as the simulated netlist
----------------------------------------------------

The first simulated netlist joined the unit switches and bit nodes of each bit into one, 176 transistors as before.
The core configuration's extraction check refused it: cap_cmim 52 in the layout against 260 in the schematic, sg13_lv_nmos 125 against 333 (parallel ones as one), and 163 nets against 371.
The sign-off command simulates a project's own netlist only where it matches the schematic, and the schematic needs a bit node per unit so that LVS and the mismatch runs see the drawn devices.
The join is therefore an option of the finger merge (--join-bits) that serves the merge check of the array steps, and the simulated netlist keeps every unit switch: 794 fingers merged into 384 transistors.
The core bench at tt ran 216 s of ngspice on it, extracted, against 197 s on the 176 transistors of the earlier core, each run beside one other.

2 Fingers merged with ng
------------------------

With the fingers merged into devices with ng, the joined netlist's differential capacitance at code 0 lay 0.18 to 0.74 percent below Magic's in the array steps at tt, extracted.
In the kit's PSP model an off switch of 16 fingers given as ng = 16 has 21.70 fF at its drain at 2.55 MHz, where 16 single fingers of the same size have 26.74 fF.
The gm and limiter fingers on node A alone took 18 fF off C_A.
Each merged device is now m copies of its mean finger, so junction areas, perimeters and finger widths stay as extracted, and the joined netlist agrees with Magic's within 0.0003 percent at codes 0, 14 and 31.
The failure note on merged fingers against Magic's netlist kept ng because the schematic uses it; the merged netlist now follows Magic's netlist, the reference named there.

3 Straps over the units
-----------------------

The first TopMetal2 straps ran over the units, one over each half of every column, so each side's strap lay on the other side's top plates.
The extraction gave 234 to 284 fF between the two sides of an array, against 37 to 63 fF before.
The straps were moved over the switches, beside the units, 4 um apart, which gave 171 to 203 fF.
The collectors of different arrays then lay 2 um apart, and the extraction coupled x2an to ap by 75 fF and an to bp by 92 fF, which ties the master to the section.
A vss shield now runs between the collectors of different arrays, which cut these to 36 and 56 fF.

The table gives the extracted wiring of each array node pair (C only, Magic's netlist of the final layout), each side's wiring to every other net and the wiring between the two sides.

===========  ===================  ===================  ================
Pair         before, p / n, fF    now, p / n, fF       between, before
                                                       and now, fF
===========  ===================  ===================  ================
v1p, v1n     388 / 396            494 / 545            56 / 234
x2ap, x2an   322 / 335            443 / 480            37 / 192
ap, an       492 / 517            639 / 643            63 / 236
bp, bn       430 / 465            549 / 541            51 / 243
===========  ===================  ===================  ================

4 Resistance from the units
---------------------------

An RC extraction of the first strapped core gave each array net 1.5 to 1.6 ohm from its port at the feed, against limits of 4.7 to 6.3 ohm, but 110 to 297 ohm from the units' output terminals and the X2 lead, because the core channel's 0.2 um Metal3 track ran up to 290 um from a unit's stub to the feed.
A TopMetal1 strap along the row over each array net's track, joined to it beside every stub, brought this to 77 to 125 ohm.
The rest lies in the leaves' own tracks and port risers, in the stubs up to the core channel, and in single vias of 9 ohm each in Magic's extraction.
It stays open: the leaves' ports need wide metal and many vias, which the compact leaves of architecture section 7 can give.
