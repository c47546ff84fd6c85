Passband ripple at ff, 70 C and 1.14 V with low R and C
=======================================================

At ff MOS with low R and C, 70 C and 1.14 V the first cut's ladder showed 0.76 to 0.89 dB of ripple at codes 14 to 24, against 0.3 dB.
The units' excess phase is largest there (-0.65 degrees) while the rppd phase-lead resistors and the MIM arrays are at their low end, so the gyrator nodes keep a negative loss.
The doubled booster current cut the excess phase at every corner (-0.11 degrees at tt, -0.36 at that crossing), and the phase-lead resistors went from 60 and 40 ohm to 38 and 25 ohm a side.
The ripple at code 20 there is now 0.415 dB, still above the row, because a fixed resistor cannot follow an excess phase that moves by a factor of ten between ss_cold and that crossing.
