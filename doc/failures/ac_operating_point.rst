AC operating point of the ladder
================================

The system, noise and model benches ran their AC, tone and noise analyses at the calibrated code from ngspice's own operating point, which never converged by gmin or source stepping and ended in the transient fallback every time.
The fallback ramps the supplies in a transient and keeps what it reaches, so the open bit nodes of every array stayed charged to between -0.19 and 0.46 V, where a DC operating point puts them at 0 V or at their switch's level.
Those levels change the off switches' junction capacitance in series with the open bits, and the edge at ss_cold, code 5, read 2.5511 MHz from the fallback against 2.5650 MHz from a Newton solution.

The benches now settle the ladder for 20 us at the code, start Newton from the settled node voltages, and run the analysis on that solution, as the span bench did.
Newton converges at once at tt, ss_hot and ff_cold, and the runs are shorter than before (the noise bench took 43 s at ss_cold against about 200 s).
At ss_cold Newton diverges from the settled state at code 5, because the idle master's inner nodes are held only by leakage (failure note on the span bench at ss_cold and the idle master), and freeing them did not help once the cascode gate line moved onto its weak diode.
There the system and model benches take the fallback and print that they did, so the ss_cold figures of edge, attenuation, ripple and HD3 still come from the fallback. The span bench never takes it, and stops.
