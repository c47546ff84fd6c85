Master slow after the node wiring was taken off
===============================================

With each array node's extracted wiring taken off its fixed MIM, the extracted master at code 14 still ran at 1.8759 MHz against 1.9304 MHz on the schematic at tt, 2.8 percent low, and the section 2.1 percent low, while the ratio of the two moved by only 0.3 percent.
Without its parasitic capacitors the same extracted netlist ran at 2.092 MHz against 2.084 MHz on the schematic with the same arrays, so the rest lies in the wiring inside the units and amplifiers, which the node sums leave out.
That share was taken off the fixed parts as well, by frequency: 105 fF at nodes A and B, 69 fF at V1 and 65 fF at L2. The extracted master then ran at 1.9319 MHz at tt and the mean ratio stayed 0.3 percent above the schematic's.
