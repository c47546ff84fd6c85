Passband peaking from gyrator excess phase
==========================================

The first ladder at code 14 and tt peaked 0.23 dB above its 100 kHz gain near 2.4 MHz, so the passband ripple was 0.53 dB.
Each unit lags 0.18 degrees at 2.5 MHz, and the two units of a gyrator loop turn that lag into a negative loss on the gyrator node, which a fit of the ladder response placed at X2.
A rppd of 60 ohm a side in series with the C_L2 array and 40 ohm with the C_L4 array now give the matching phase lead, and the ripple fell to 0.31 dB with the 0.3 dB prototype.
