Model edge against the drawn core
=================================

The first model took every array from the schematic cells with the parasitic shares of the design, and gave every unit the phase of the unit bench.
Its edge lay 1.3 to 2.6 percent above the transistor ladder at the code of the model's own search, at every locked corner (2.6 percent at ss_cold, code 5).
An AC run of the transistor ladder with its nodes held showed every node capacitance within 0.5 percent of the model's, so the offset came from the drawn core.
The core's bit nodes keep 25 to 215 fF in series with every open bit, so C1 and C_L2 hold about 3 percent more than intended at low codes.
The section units as drawn lead by 0.08 to 0.30 degrees at 2.55 MHz, where the unit bench gives a lag of 0.07 to 0.19 degrees, and part of the C_L2 node sits in front of its lead resistor.
The passband's last valley sits within 0.1 dB of the edge line, so these small differences in phase move the edge by whole percents.

The model now takes C1, C_L2, the section units' transadmittance and the X2 node's conductance from an AC run of the extracted core at the code under test, each port held or driven differentially so that its own CMFB amplifier keeps the common mode.
An earlier fixture held the ports with sources tied to vcm, which loaded the bias divider and lifted the units' G by up to 1 percent.
