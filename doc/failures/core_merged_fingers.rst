Merged fingers against Magic's netlist
======================================

On the core bench at tt the merged netlist gave 1.9319 MHz and Magic's netlist 1.9265 MHz, 0.28 percent apart, where 0.2 percent was sought.
The merge is exact: W, junction areas and perimeters of all 176 merged devices equal the sums of Magic's 674 fingers to rounding, and without parasitic capacitors the two netlists still differ by 0.33 percent (2.1537 against 2.1466 MHz). Four single fingers of a unit's 20/1 um input device and the same device with ng = 4 carry the same DC current but 158.6 against 152.7 fF of gate capacitance at 1 MHz in the kit's PSP model, which treats a device of several fingers otherwise than as many single devices.
The merged netlist describes each device as the schematic does, with ng, so it was kept. The difference stands open: Magic's netlist remains the reference, and the core configuration simulates it with its entry emptied (-D sim=).
