Unit gain at ff MOS, 70 C and 1.14 V
====================================

At ff MOS with low R and C, 70 C and 1.14 V the unit's G r_out was 59.2 dB against its 60 dB row, and its excess phase at 2.55 MHz was -0.65 degrees against -0.19 at tt.
The NMOS stack between the pair source and the output holds only the pair's Vgs, about 0.23 V there, and the 0.6 uA booster set 0.11 V on the pair and left 0.12 V to the cascode, so both sat at the knee and the booster loop kept only 9 dB of DC gain.
Moving that split by the booster's size did not help, a longer booster device lost booster phase margin (30 to 57 degrees), and a 40/2 um PMOS cascode cost the CMFB loop its margin (58.9 degrees at ff_cold) through the larger cascode gate.
The booster current was doubled to 1.2 uA and the load degeneration shortened from 26 to 20 um, with the CMFB replica resistor from 98 to 75 um, which gives 60.2 dB there, 62.4 dB or more at the other ends of supply and temperature, and -0.36 degrees of excess phase.

At ff MOS with high R and C, 70 C and 1.14 V the unit then gave 56.7 dB on the unit bench, against 60.2 dB with low R and C at the same temperature and supply.
The NMOS side is not the cause. Its pair and cascode keep 0.13 and 0.11 V with either R, its tail keeps 0.22 V against 0.14 V of saturation voltage, and its output resistance is 46 Mohm a side against 27.5 Mohm with low R.
The PMOS cascode leaves saturation. Its gate line vcp sits 61 mV lower with high R (0.258 against 0.319 V), because the bias cell makes it with 0.35 V across rppd (at tt), while the load's own rppd drop grows by only 15 mV.
The cascode keeps 0.170 V against 0.176 V of saturation voltage (0.228 V with low R), so the PMOS side falls from 15.9 to 9.1 Mohm a side, and the higher degeneration takes G from 51.1 to 45.1 uS.

No fixed vcp holds both ends of R.
An ideal source moving vcp gives at most 60.1 dB with high R, where low R falls to 59.5 dB.
A wider or longer PMOS cascode on the present line gives 55.3 to 57.0 dB with high R, because each lowers the load drain or raises the cascode's saturation voltage.

Three attempts were simulated on the unit bench at the four locked corners with both ends of temperature and supply, at the crossing, and on the cmfb bench at the four locked corners.
The master bench ran at tt and ff_cold, on the extracted core for the first attempt and on the schematic core for the other two, whose cascodes the drawn core does not hold yet.
The table gives the worst unit gain over each corner's grid of temperature and supply in dB, the crossing alone, the worst CMFB margin of the four corners (always at ff_cold) and the booster margin of the master bench in degrees.

==============================  =====  ======  =======  ========  ====  ==============
Attempt                         tt     ss      ff_cold  crossing  CMFB  booster at tt
                                grid   grids   grid                     and ff_cold
==============================  =====  ======  =======  ========  ====  ==============
present cells                   62.43  62.88   60.23    56.72     65.1  70.8, 69.6
rppd 100 um, diode 1/1 um       63.15  64.34   60.16    60.18     65.1  70.8, 69.6
the same, cascodes 30/1 um      64.52  65.75   61.35    61.16     65.0  70.8, 69.6
rppd 90 um, cascodes 40/1 um    65.34  66.73   61.90    61.92     64.8  70.8, 69.6
==============================  =====  ======  =======  ========  ====  ==============

Each attempt shortens the rppd of the vcp line from 214 um and moves the rest of its drop onto a diode narrowed from 4/1 to 1/1 um, so vcp follows R by 34 mV instead of 61 mV.
The line alone (first attempt) lifts vcp by 64 mV at tt and holds every row, but with only 0.16 dB at ff MOS, low R and C, 70 C and 1.14 V and 0.18 dB at the crossing.
A wider PMOS cascode (second attempt, 30/1 um) lowers its saturation voltage on the same line, so the unit gains 1.0 to 1.4 dB at both ends of R. The cascode gate grows by half, and the CMFB margin at ff_cold falls by 0.2 degrees.
A cascode of 40/1 um (third attempt) needs the line 16 mV higher (rppd 90 um) and gives 0.6 to 0.8 dB more, with twice the cascode gate and 0.3 degrees less CMFB margin. Its line alone would leave 59.9 dB at ff MOS, low R and C, 70 C and 1.14 V.
The unit's excess phase at 2.55 MHz on the unit bench moves by no more than 0.014 degrees in any attempt.
At the other crossings, each at 70 C and 1.14 V, the second attempt gives 62.46 dB with fs MOS (61.21 dB before), 65.53 dB with sf MOS (62.38 dB) and 66.34 dB with ss MOS and low R and C (64.97 dB).

The first attempt is taken, because it holds every row with the core as it is drawn. The wider cascodes of the second attempt would add 1 dB of margin, but the core's units are drawn with 20/1 um cascodes, so they wait until the core is drawn again.
With the new line on the extracted core the master's worst node common mode falls from 10.4 to 7.5 mV at tt and from 8.7 to 5.6 mV at ff_cold, node A moving 2.2 mV the other way, and the master starts within 0.87 us at tt against 1.12 us.
