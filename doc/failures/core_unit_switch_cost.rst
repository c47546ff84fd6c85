Simulation time of the unit switches
====================================

A switch beside every unit capacitor turns each array's 10 switches into 62, and the simulated core grows from 176 to 384 transistors.
The calibration transient of the system bench at tt then took 28 CPU minutes with 39,994 timepoints (signoff sim of the system bench, extracted core with every unit switch), where the whole system bench, calibration, AC and tone, had cost 48 to 63 CPU minutes for all four corners with one switch per bit (README of the earlier core).
A 1.5 us run of the core bench took 69 CPU seconds with the unit switches and 40 CPU seconds with each bit's switches and bit nodes joined, so the switches alone cost about 70 percent on every bench that holds the core, and CI would have needed well over 150 CPU minutes.

The sign-off command takes a netlist to simulate only where it matches the schematic unit by unit, and the joined netlist holds 40 bit nodes where the schematic holds 248, so it cannot be the core's extracted netlist.
The fix keeps the signed-off netlist (every unit switch, fingers merged) for the core's own configuration, which runs DRC, LVS, the extraction check and the master at code 14 on it, and gives the filter's configuration the joined netlist as a netlist of its own.
`make merge-check` runs in CI after the extraction and compares the two in AC at 2.55 MHz at codes 0, 14 and 31 for each drawn array, within 0.1 percent, and fails otherwise.
It gave 0.064 percent on C1 and below 0.001 percent on C_L2, C_A and C_B.
