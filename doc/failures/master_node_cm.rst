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

On the present cells the master bench on the schematic core gives node B at +18.99 mV and node A at -5.86 mV at ss_cold (run base_master_ss_cold), and the unit bench gives the node +17.3 mV above vcm there.

A fourth attempt draws the share from a replica of one unit half in place of xf: an input device of 3/1 um with its gate on vcm, a degeneration of 0.5 x 74 um rppd and a tail of 4.5/1 um on vbn, the unit half scaled by 3/20 at its current density.
Probed currents on the unit bench show why it should work. The share that balances the sense pairs is 7.05, 7.05 and 7.13 percent of the unit's tail current at tt, ss_cold and ff MOS with low R and C at 70 C and 1.14 V, while xf gives 7.6, 8.2 and 6.9 percent.
The same probes show a second, steady part of the error: the sense devices on the node have their drains on vdd and those on vcm on vcmfb, which puts the node about 10 mV low at every corner, and the share is sized to cancel it.
The table gives the node common-mode error on the unit bench in mV and the unit gain in dB with the replica share, schematic, at seven conditions (the first and fifth from runs c2_unit_ss_cold and c2_unit_ff_cold, the rest from the same deck with current probes added).

=====================================  =======  ======
Condition                              Error    Gain
=====================================  =======  ======
tt                                     +6.7     66.94
ss_cold                                +4.0     68.30
ss_hot                                 +7.1     64.29
ff_cold                                +5.7     68.57
ff, bcs, 70 C, 1.14 V                  +7.0     61.73
sf, typical R and C, -10 C, 1.14 V     +5.9     68.25
ss, bcs, -10 C, 1.14 V                 +0.1     68.42
=====================================  =======  ======

The spread falls from 37 mV on the present cells (+20.2 to -16.3 mV over the same seven conditions) to 7 mV.
The cmfb bench gives 65.4 degrees at tt (run c2_cmfb_tt), 1.9 degrees below the present cells.
The master bench at ss_cold on the schematic core gives node B at +8.0 mV and node A at -14.9 mV for codes 0, 14 and 31 (run c2_master_ss_cold).
Node A sits about 23 mV below node B with either share, because the limiter's tail of 10 uA on node A does not follow the unit's tail while its feed from load copies does. The best centring of both nodes is then about 11.5 mV.
The loop deck of the master bench then fails. Its operating point at code 0 needs the transient fallback at ss MOS and -10 C, with either R and C, for a degeneration of 70, 74 or 78 um, while tt, ss_hot, ff_cold, sf at -10 C and ff at 70 C converge.
The fallback goes away when the replica's gate is held by an ideal source at vcm, or its tail by an ideal source at vbn, so the share's pull from both vcm and vbn in a cold slow corner, where the replica tail is near its triode edge, defeats gmin and source stepping.
An input device of 1.6/0.5 um, a single-finger tail, and a 0.5/1 um fixed part beside a smaller replica each still fall back at one of the two cold slow corners.

The row stays open with 18.99 mV at ss_cold on the schematic core of the present cells. The replica share meets it on the schematic core (14.9 mV) and leaves every unit bench error within 7.1 mV, but its loop deck does not converge at ss MOS and -10 C.

