CMFB latched with the outputs at 1.03 V
=======================================

The first CMFB amplifier left every output at 1.03 V with the PMOS cascodes in triode.
Its fixed sink and 1 uA sense tails gave a control range of only plus or minus 25 percent, and drain-induced barrier lowering on the fixed sink pushed the lowest load current above the tail current.
The sense tails were raised to 2 uA and the fixed sink lowered to 1.5 uA, which leaves the output common mode within 8 mV of vcm at every corner.
