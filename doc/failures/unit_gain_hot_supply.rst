Unit gain at ff, 70 C and 1.14 V with low R and C
=================================================

At ff MOS with low R and C, 70 C and 1.14 V the unit's G r_out was 59.2 dB against its 60 dB row, and its excess phase at 2.55 MHz was -0.65 degrees against -0.19 at tt.
The NMOS stack between the pair source and the output holds only the pair's Vgs, about 0.23 V there, and the 0.6 uA booster set 0.11 V on the pair and left 0.12 V to the cascode, so both sat at the knee and the booster loop kept only 9 dB of DC gain.
Moving that split by the booster's size did not help, a longer booster device lost booster phase margin (30 to 57 degrees), and a 40/2 um PMOS cascode cost the CMFB loop its margin (58.9 degrees at ff_cold) through the larger cascode gate.
The booster current was doubled to 1.2 uA and the load degeneration shortened from 26 to 20 um, with the CMFB replica resistor from 98 to 75 um, which gives 60.2 dB there, 62.4 dB or more at the other ends of supply and temperature, and -0.36 degrees of excess phase.
