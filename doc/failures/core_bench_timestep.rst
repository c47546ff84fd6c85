Core bench stopped at ff_cold on the schematic
==============================================

The core bench on the schematic core stopped at ff_cold with 'timestep too small' at 6.84 us, with ngspice naming the node ibias, after the measured periods but before the end of the transient. The extracted core ran through at the same corner.
The bias pin had only the 10 Mohm shunt and the transistors' own capacitance. A pad and line capacitance of 1 pF on ibias, as the pin has on a chip, let the run finish, with the master at 2.484 MHz.
