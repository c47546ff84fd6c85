Passband ripple at hot crossings with low R and C
=================================================

At ff MOS with low R and C, 70 C and 1.14 V the first cut's ladder showed 0.76 to 0.89 dB of ripple at codes 14 to 24, against 0.3 dB.
The units' excess phase is largest there (-0.65 degrees) while the rppd phase-lead resistors and the MIM arrays are at their low end, so the gyrator nodes keep a negative loss.
The doubled booster current cut the excess phase at every corner (-0.11 degrees at tt, -0.36 at that crossing), and the rppd phase-lead resistors were shortened to 44 and 32 ohm a side at tt.
With the two-tier cells the ladder then gave 0.455 dB at code 20 at that crossing and 0.395 dB at code 19 with tt MOS, low R and C, 70 C and 1.14 V.

The lead that each corner needs was mapped by scaling the rppd resistors.
At twice their length the ripple is 0.358 dB at that crossing and 0.282 dB at ss_cold (code 7), at three times 0.272 and 0.328 dB.
The crossing needs about 2.7 times the present lead and ss_cold allows about 2.3 times, while rppd gives 15 percent less at the crossing than at ss_cold, so no fixed rppd holds both.
The units' excess phase at 2.55 MHz on the unit bench is -0.07 degrees at ss_cold and -0.39 degrees at the crossing, and it follows the pair's drain-source voltage (0.26 and 0.13 V).

Three attempts were simulated in AC on the ladder, at one code per corner that is the calibrated code or its neighbour, the same for every attempt.
The neighbouring code, where it was run, moved no figure by more than 0.01 dB. The table gives the ripple in dB.

====================================  =======  ========  =======  ========  ===============  ===============
Attempt                               tt       ss_cold   ss_hot   ff_cold   ff, bcs, 70 C,   tt, bcs, 70 C,
                                      code 13  code 6    code 4   code 26   1.14 V, code 20  1.14 V, code 19
====================================  =======  ========  =======  ========  ===============  ===============
present rppd lead                     0.238    0.239     0.272    0.223     0.455            0.395
rsil lead, 98 and 64 ohm at 27 C      0.240    0.289     0.259    0.210     0.293            0.239
booster 30/1 um, rppd lead            0.223    0.286     0.228    0.211     0.447            0.316
triode NMOS lead, gate on vdd         0.241    0.349     0.252    0.245     0.463            0.365
====================================  =======  ========  =======  ========  ===============  ===============

The rsil lead (first attempt) holds at every crossing tried, but it is not in the design yet.
The drawn core and its extraction carry the rppd lead, and the rsil lead leaves 0.011 dB of margin at ss_cold and moves the edge at a given code by 1.5 to 1.8 percent where the master cannot see it, so it needs the whole-circuit calibration at every corner on the extracted core before it is taken.
Until then the crossing stays on the open list with 0.455 dB on the schematic.
Its +3100 ppm/K raises it by a quarter from -10 to 70 C, and it keeps 96.5 ohm at the crossing against 97.4 ohm at ss_cold, where rppd drops by 15 percent.
It also holds at the other crossings tried, each at 1.14 V unless noted: ff MOS with high R and C at 70 C and 1.26 V (0.240 dB), ss MOS with low R and C at -10 C (0.207 dB) and at 70 C (0.239 dB), and sf and fs MOS at -10 C (0.254 dB each).
The margin is small at both ends (0.289 dB at ss_cold, 0.293 dB at the crossing), and 5 percent more lead moves the crossing to 0.282 dB and ss_cold to 0.294 dB.
The larger lead puts the edge 1.5 to 1.8 percent lower at a given code (2.546 against 2.586 MHz at code 13 and tt), which the master does not see.
The whole-circuit calibration at tt still found code 13, with the edge at 2.552 MHz and 0.238 dB of ripple. The other corners' calibrations were not run.

A wider booster (second attempt, 30/1 um against 20/1 um) cuts the units' excess phase at every corner (-0.07 degrees at tt) but leaves -0.35 degrees at the crossing, so the spread that the lead must follow grows and the crossing keeps 0.447 dB.
A narrower booster (10/1 um) raises the excess phase at every corner (-0.28 degrees at tt) and gives 57.9 dB of unit gain at the crossing.

A triode NMOS with its gate on vdd (third attempt, 166/0.13 um at X2 and 250/0.13 um at X4) has a resistance set by its threshold.
It is four times its tt value at ss_cold and two thirds of it at the crossing, the opposite of what is needed, and fails at both (0.349 and 0.463 dB).
