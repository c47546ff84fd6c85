Ripple and span at ss_cold with the drawn core
==============================================

With the extracted core in the whole-circuit calibration the ripple at ss_cold is 0.338 dB at code 5, against the 0.3 dB row, where the schematic core gave 0.239 dB at code 6.
The other corners hold (0.252 dB at tt, code 12, 0.284 dB at ss_hot, code 2, 0.227 dB at ff_cold, code 26), and the edge stays within 1.9 percent.

The drawn arrays tune over a narrower range than the schematic arrays of the rest of the ladder.
Each bit's units are spread over the common-centroid grid, so the node between a bit's units and its switch is a track across the grid, and extraction gives it 24 to 44 fF on the p side and 86 to 117 fF on the n side at bit 0, and 80 to 224 fF at bits 1 to 4.
An open bit keeps that capacitance in series with its units, so the core's arrays hold more capacitance than intended at low codes and less at high codes, while their fixed parts were matched at code 14.
The extracted master gives 2.5648 and 1.4671 MHz at codes 0 and 31, 4.7 percent below and 2.2 percent above the schematic.
The calibration follows the master, so at low codes the undrawn arrays of the ladder end up with too little capacitance against C1 and C_L2, and the ladder's shape moves.
The same shift gives 0.38 dB of ripple at code 0 and ss_cold, so the ladder's 0.3 dB line is crossed at 2.35 MHz instead of near 2.9 MHz.

1 Tuning of the drawn arrays
----------------------------

Each array was driven on its own in AC at 2.55 MHz and tt, from the extraction with every other net grounded, and the table gives each bit's step from code 0 in steps of the ideal LSB (0.02 of the array's nominal value).

==============================  ======  ======  ======  ======  ======  ==========  ========
Array                           bit 0   bit 1   bit 2   bit 3   bit 4   14 down     14 up
                                                                        to 0        to 31
==============================  ======  ======  ======  ======  ======  ==========  ========
C1, drawn                       0.701   0.555   0.736   0.861   0.938   0.783       0.920
C_L2, drawn                     0.699   0.568   0.730   0.855   0.936   0.783       0.922
C_A, drawn                      0.896   0.739   0.836   0.902   0.925   0.857       0.917
C_B, drawn                      0.916   0.758   0.837   0.900   0.925   0.860       0.919
cap_array, schematic            0.987   0.987   0.991   0.991   0.992   0.991       0.991
==============================  ======  ======  ======  ======  ======  ==========  ========

The last two columns are the mean step from code 14 down to 0 and up to 31.
The step from code 15 to 16 is 3.3 LSB in C1 and C_L2 and 1.9 LSB in C_A and C_B.
The master's arrays lose less of their range than C1 and C_L2.

2 Attempts
----------

Ripple figures come from the ladder with the extracted core at ss_cold, settled as the span bench does and solved from the transient operating point, and span figures from the span bench at each corner.
The ripple is taken at code 5, the calibrated code.

Estimated bit-node wiring on the undrawn arrays came first.
The bit nodes of cap_array and cap_series were brought out as ports, and the ladder loaded each with kx times the capacitance of its bit, kx being 0.41, 0.76, 0.35, 0.155 and 0.058 for bits 0 to 4.
With these loads the schematic arrays follow C1 and C_L2 within 0.08 LSB at every code.
A load to vss on a series array leaves its coupling tuning over the full range, so the series arrays were also tried with the load to their node end.
The table gives the figures.

================================  ==========  ==========  ======  ======  =======
Ladder                            ripple at   ripple at   span    span    span
                                  code 5, dB  code 0, dB  tt      ss_hot  ff_cold
================================  ==========  ==========  ======  ======  =======
drawn core, present arrays        0.338       see below   1.819   1.838   1.788
series loads to vss               0.309       0.340       1.742
series loads to the node end      0.300       0.310       1.706   1.720   1.692
================================  ==========  ==========  ======  ======  =======

With the present arrays the gain at code 0 falls 0.404 dB below its 100 kHz value at 2.6 MHz, and the edge line is crossed at 2.33 MHz.
The whole-circuit calibration at ss_cold with the loads to the node end found code 5, with the edge at 2.4467 MHz (4.05 percent low, below the 2.448 MHz row) and 0.300 dB of ripple.
Once every ladder array tunes like C1 and C_L2, the master's arrays tune more than the ladder's at low codes, so the ladder lands low.
The attempt fails on the edge and leaves no ripple margin, so it is not in the design.

Restoring the range with larger bits (the second attempt) was not run, because the first attempt failed on its edge and ripple and not on its span.

Local bit nodes (the third attempt) were bounded from above by removing every extracted capacitor on a bit node (1,333 capacitors).
The ripple at code 5 was then 0.312 dB with the edge at 2.5721 MHz, so local bit nodes cannot hold the row, and the switch beside each unit was not drawn.

The X4 phase lead lies in the undrawn part of the ladder, so the fourth attempt scanned it with the drawn core unchanged.
Each figure comes from the ladder AC at a corner's calibrated code, or at the code nearest 2.55 MHz at a crossed corner, settled as the span bench does and solved by Newton, and the lead resistance is the model's at tt.
By Newton the present design gives 0.328 dB at ss_cold and code 5 with the edge at 2.5650 MHz, where the transient operating point gave 0.338 dB at 2.5511 MHz, because that point leaves the open bit nodes charged to -0.19 to 0.46 V while Newton puts them at 0 V.
The table gives the ripple in dB for each X4 lead, a side.

=======================  =======  =======  ======  =======  ===============  ==============
X4 lead                  ss_cold  tt       ss_hot  ff_cold  ff, bcs, 70 C,   ff, wcs, 70 C,
                         code 5   code 12  code 2  code 26  1.14 V, code 20  1.26 V, code 4
=======================  =======  =======  ======  =======  ===============  ==============
rppd, 15.2 ohm           0.312    0.238    0.272   0.212    0.246            0.309
rppd, 23.5 ohm           0.320    0.246    0.278   0.219    0.233            0.316
rppd, 31.7 ohm, present  0.328    0.253    0.285   0.227    0.221            0.323
rppd, 44.1 ohm           0.340    0.265    0.295   0.239    0.208            0.335
rppd, 56.4 ohm           0.351    0.276    0.306   0.251    0.204
rsil, 63.9 ohm           0.354    0.282    0.321   0.248    0.206
=======================  =======  =======  ======  =======  ===============  ==============

The rppd leads are 6.3 um wide and 0.1, 0.3, 0.5, 0.8 and 1.1 um long, and the rsil lead is the one of the failure note on the passband ripple at hot crossings with low R and C (1 by 8 um).
Less lead lowers the ripple at ss_cold by about 0.001 dB per ohm, but 15.2 ohm still leaves 0.312 dB, and a straight line through the scan gives 0.297 dB without any lead.
The edge at code 5 and ss_cold moves from 2.5806 MHz at 15.2 ohm to 2.5214 MHz with the rsil lead.
No X4 lead holds ss_cold with margin, so the design keeps its lead and the whole-circuit calibration was not run.

3 Where the ripple comes from
-----------------------------

Parts of the extracted wiring were removed in turn from the present design, and the table gives the ripple at code 5.
The units' inner nets are the nets inside the four section units, and their capacitors to a ladder node were kept.

==================================================================  =========  ==========
Extraction                                                          ripple,    edge, MHz
                                                                    dB
==================================================================  =========  ==========
as drawn                                                            0.338      2.5511
every capacitor on a bit node removed                               0.312      2.5721
couplings between v1, x2 and v3 moved to vss (57 fF)                0.338      2.5513
units' inner wiring removed (742 fF)                                0.251      2.6277
couplings between inner nets of one unit removed (278 fF)           0.279      2.6095
inner nets to every other net removed (465 fF)                      0.310      2.5839
sources and tail only                                               0.300      2.5928
pair drains only                                                    0.300      2.5923
booster outputs only                                                0.307      2.5857
PMOS load nets only                                                 0.336      2.5545
==================================================================  =========  ==========

The wiring inside the drawn section units, on their sources, pair drains and booster outputs, costs about 0.09 dB at ss_cold, the bit nodes about 0.03 dB.
The X2 phase lead moves it little: 0.329 dB at 24 ohm and 0.348 dB at 52 ohm a side, against 0.338 dB at 38 ohm.
The same inner wiring on every other unit of the ladder put the gain 0.3 dB down at 2.04 MHz at ss_cold, code 5, and gave 0.340 dB at tt, code 12, against 0.253 dB, so the drawn unit adds loss near the edge that the phase leads were not sized for.
The ss_cold corner crosses first because the units' own excess phase is smallest there.

Reordering the unit's channel tracks so that a quiet net or a gap flanks every inner net cut the source nodes from 23 to 19 fF and gave 0.314 dB. With the sources' wiring also removed it gave 0.293 dB.
A channel pitch of 1.0 or 1.5 um gave 0.318 and 0.323 dB.

4 Open
------

The ripple and the tuning span at ss_cold stay on the open list.
The ripple needs the drawn unit's inner wiring either cut well below the channel reordering or allowed for in the units and phase leads of the whole ladder.
The span bench at ss_cold now solves by Newton (failure note on the span bench at ss_cold and the idle master) and gives 1.4827 against the 1.667 row, with 2.3451 MHz at code 0 and 1.5817 MHz at code 31.
At code 0 the gain falls 0.39 dB below its 100 kHz value near 2.55 MHz, so the edge line is crossed at 2.35 MHz instead of near 2.95 MHz.

5 Crossed corners
-----------------

With the drawn core the ladder AC at the crossed corners was run at the calibrated code or its neighbours, and the span bench at each, all at 1.14 V unless noted.
The table gives the figures.

==================================  ==========  ==============  =========
Corner                              codes       ripple, dB      span
==================================  ==========  ==============  =========
ff MOS, low R and C, 70 C           19, 20, 21  0.219 to 0.228  1.8055
tt MOS, low R and C, 70 C           18, 19      0.206 to 0.208  1.8205
sf MOS, -10 C                       12, 13      0.275 to 0.284  1.7917
fs MOS, -10 C                       13, 14      0.272 to 0.279  1.4592
ff MOS, high R and C, 70 C, 1.26 V  4, 5        0.310 to 0.323  1.4747
ss MOS, low R and C, -10 C          22          0.229           no figure
==================================  ==========  ==============  =========

The ff MOS crossing with low R and C, 0.455 dB with the schematic core, holds with the drawn core, whose inner wiring adds the loss that it lacked.
The ff MOS crossing with high R and C and 1.26 V misses the 0.3 dB row, as ss_cold does, and it gave 0.240 dB on the schematic with the rsil lead.
At fs MOS and at ff MOS with high R and C the code-0 gain crosses the edge line early (2.7832 and 2.2940 MHz), as at ss_cold, so their span misses 1.667.
At ss MOS with low R and C the open bit nodes sit at 0.57 V after the settling, where their level is 0 V.
Only code 22 of codes 21 to 23 reached an operating point there, by gmin stepping, and the span bench finds none at code 0, nor with the bit nodes and the floating wiring nets also left free.

6 Compact leaves, local switches and a 0.1 dB prototype
-------------------------------------------------------

The leaves were drawn again as compact leaves (68.6 fF of inner wiring a unit against 204.5 fF), every unit capacitor got its own switch, and the array nets went on TopMetal straps.
Every bit of every drawn array then steps 0.972 to 0.979 of its ideal step per unit (make array-steps), the same in every bit, where the open unit's switch junction leaves a residual common to all bits.

Before the prototype was chosen, the extracted core of the two-tier leaves was run with the capacitors on the units' and amplifiers' inner nets taken out, as a stand-in for the compact leaves, at the code that the tuning logic finds on the master's block runs (ladder bench of make crossings).
With the 0.2 dB prototype that gave 0.241 dB at ss_cold and 0.346 dB at ff MOS with low R and C, 70 C and 1.14 V, where the wiring's loss no longer holds the crossing.
With a 0.1 dB prototype, scaled to 0.3 dB at 2.55 MHz, the same runs gave 0.153 and 0.230 dB, and 0.137 dB at ff MOS with high R and C, 70 C and 1.26 V and 0.116 dB at tt, with 45.7 to 47.4 dB at 5 MHz.
The ladder and the core's C1 and C_L2 moved to the 0.1 dB prototype, and the core's fixed parts were trimmed again on the drawn core by the admittance of each section node at tt (C1 within 0.05 percent, C_L2 within 0.1 percent of the design) and by the master at code 14 (1.929 MHz against 1.928).

On the final layout, before the straps on X2 and V3 were added, the ladder at its calibrated code gave 0.167 dB at ss_cold (code 6, edge 2.5329 MHz), 0.158 dB at ff MOS with low R and C, 70 C and 1.14 V (code 20, 2.5128 MHz) and 0.145 dB at ff MOS with high R and C, 70 C and 1.26 V (code 6, 2.4715 MHz), and the system bench at ss_cold gave 0.166 dB with the edge at 2.537 MHz.
The span bench at ss_cold found Newton operating points at codes 0 and 31 and gave 1.8973 (2.9744 and 1.5677 MHz).
The records of make crossings and the rows of the sign-off run named in the README give the figures of the final layout.
