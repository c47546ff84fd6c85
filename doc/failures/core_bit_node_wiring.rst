Ripple and span at ss_cold with the drawn core
==============================================

With the extracted core in the whole-circuit calibration the ripple at ss_cold is 0.338 dB at code 5, against the 0.3 dB row, where the schematic core gave 0.239 dB at code 6.
The other corners hold (0.252 dB at tt, code 12, 0.284 dB at ss_hot, code 2, 0.227 dB at ff_cold, code 26), and the edge stays within 1.9 percent.

The drawn arrays tune over a narrower range than the schematic arrays of the rest of the ladder.
Each bit's units are spread over the common-centroid grid, so the node between a bit's units and its switch is a track across the grid, and extraction gives it 25 to 44 fF at bit 0 and 100 to 215 fF at bits 1 to 4.
An open bit keeps that capacitance in series with its units, so the core's arrays hold more capacitance than intended at low codes and less at high codes, while their fixed parts were matched at code 14.
The extracted master gives 2.5648 and 1.4671 MHz at codes 0 and 31, 4.7 percent below and 2.2 percent above the schematic.
The calibration follows the master, so at low codes the undrawn arrays of the ladder end up with too little capacitance against C1 and C_L2, and the ladder's shape moves.

The fix is to keep the bit nodes local: a switch beside each unit, so that only the switch gates run across the grid, at the cost of about 200 more transistors in every simulation of the core.
The same shift gives 0.38 dB of ripple at code 0 and ss_cold, so the ladder's 0.3 dB line is crossed at 2.35 MHz instead of near 2.9 MHz and the tuning span at ss_cold falls below 1.667.
At that point the span bench also finds no Newton operating point from its settled state, and it stops rather than take the fallback.
Until the bit nodes are local, the ripple and the tuning span at ss_cold stay on the open list.
