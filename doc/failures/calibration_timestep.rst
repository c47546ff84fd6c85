Calibration transient stopped with timestep too small
=====================================================

With ngspice's analog truncation tolerance forced on the XSPICE devices (xtrtol = 7), the whole-circuit calibration stopped with 'timestep too small' at 41 us at ss_cold and at 38 us at ff_cold, with the cause unrecorded.
A logic event that falls next to an analog breakpoint is the likely cause, since a run on a 9 ns grid passed the same point at ff_cold.
The bench now keeps ngspice's default tolerance for circuits with XSPICE devices, which passed at all four corners, and repeats a run that still stops this way on a shifted time grid, printing the number of attempts.
