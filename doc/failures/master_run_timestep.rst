Master runs stopped on the bias input
=====================================

With the compact leaves and the local switches, the model bench's master run at code 14 stopped at ff_cold with 'timestep too small' at 0.96 us, on the bias input node, far from the master (model bench of make records).
The same run at code 0 and tt had stopped the same way at 0.11 us on one layout before the last C_L2 trim and not on the next.
The bias input carried no capacitance in the master's block runs, so a pad and line of 1 pF was added there, as the core bench already has, and the stop at tt went away, but ff_cold still stopped.
The same deck with a step limit of 4 or 6 ns in place of 5 ns ran through.
Every master transient of the model and master benches is therefore repeated with another step limit where ngspice stops with 'timestep too small', as the calibration transient already is on a shifted time grid, and the stderr of the bench says so.
