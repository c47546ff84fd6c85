Common mode of master node B at ss_cold
=======================================

Master node B sits 22 mV above vcm at ss_cold against the 15 mV row, and the unit bench shows the same error on a ladder node there (20.8 mV).
The error is the CMFB's own. The loop holds the load current at what the unit's tail sinks, so vcmfb is fixed by the load, and the replica's current at that vcmfb differs from the share of the fixed source xf and the two sense tails.
The sense pair must then be unbalanced to carry the difference, which puts the node off vcm by that current over the sense transconductance.
At ss_cold the unit's tail has only 0.14 V and gives 24.0 uA against 28.2 uA at tt, while xf at 0.52 V on vcmfb gives 1.98 uA against 2.13 uA, so the replica carries about 10 percent too much there.
The sense tails, whose drain sits about as low as the unit's tail, follow it within 2 percent.

Three attempts were simulated on the unit bench, the cmfb bench and, for the best one, the master bench.
The table gives the node common-mode error on the unit bench in mV, with the unit gain where it fell below 60 dB, and the worst CMFB phase margin of the cmfb bench.

==========================================  ======  =======  ======  =======  =================  ========  ========
Attempt                                     tt      ss_cold  ss_hot  ff_cold  ff, bcs, 70 C,     PM at tt  PM at
                                                                              1.14 V                       ff_cold
==========================================  ======  =======  ======  =======  =================  ========  ========
present cells                               +8.0    +20.8    +6.6    +7.3     -12.7 (60.23 dB)   67.3      65.1
sense pairs 1.75/5 um, replica 2.3 um       +2.9    +13.3    +2.4    +2.2     -13.7 (60.16 dB)   64.5      60.4
sense pairs 2/5 um, replica 2.3 um          +3.3    +13.0    +3.1    +2.4     -12.2              62.9      58.9
sense tails 9 um, no xf, sense 2/5 um       +11.6   +11.4    +12.8   +10.1    +10.0              52.9      49.3
xf cascoded by a 2/5 um device on vcm       -1.3    +11.8    -1.5    -3.6     -18.5 (59.72 dB)   66.6      64.8
==========================================  ======  =======  ======  =======  =================  ========  ========

More sense transconductance (first attempt) divides the error by the larger sense gain.
With 1.75/5 um sense devices and the replica widened to 2.3 um the master bench gives node B at +15.8 mV at ss_cold, +4.5 mV at tt, +5.3 mV at ss_hot and +3.1 mV at ff_cold, node A within 11.6 mV, common-mode margins of at least 70.6 degrees, booster margins of at least 69.6 degrees and start-up within 1.38 us at the four locked corners.
The row is still missed by 0.8 mV, while the CMFB margin at ff_cold falls from 65.1 to 60.4 degrees, and wider sense devices cross the 60 degree row (58.9 degrees at 2/5 um).
Centring the error lower instead costs the unit its 60 dB at ff, 70 C and 1.14 V (59.92 dB with 1.5/5 um sense devices at -16.5 mV), so the attempt was not kept.

Feeding the whole replica current through the sense tails (second attempt) makes it follow the unit's tail, and the error stays between +9.3 and +12.8 mV at all six corners tried, so it could be centred.
The sense current doubles, however, and the loop crosses unity at 20 MHz with 49.3 degrees at ff_cold. With 1/5 um sense devices the tails lose their headroom at ss_hot (-30.2 mV), so the attempt fails the CMFB margin row.

A cascode on xf (third attempt) holds its drain near the sense tails' voltage, with xf widened from 3 to 3.7 um to centre the error.
Its current still falls only 7.5 percent from tt to ss_cold, against 15 percent for the unit's tail, so the error spans +11.8 to -18.5 mV and the unit gain at ff, 70 C and 1.14 V falls to 59.72 dB.

The row stays open with 22.0 mV at ss_cold on the present cells. The best figure of any attempt is 15.8 mV, which costs 4.7 degrees of CMFB margin.
