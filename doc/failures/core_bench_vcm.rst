Core bench with terminations on vcm
===================================

With the section's terminations returned to vcm, the master of the core bench never oscillated at ss_hot, on the schematic and on the extracted core alike, while tt and ff_cold ran at 1.775 and 2.227 MHz on the extracted core.
The operating point showed vcm at 0.139 V and V1 and V3 at 0.120 V: the bias block's vcm output is too weak to carry the terminations' current, so V1 pulled vcm down, and the CMFB amplifiers followed the falling reference.
V1 is now terminated between its two sides only, and V3 returns to a bench reference at vdd/2, so no DC current reaches vcm.
