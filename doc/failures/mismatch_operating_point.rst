Mismatch deck operating point
=============================

The mismatch deck reached its operating point through ngspice's transient fallback, which runs only 1 us from power-up.
Nodesets on every net outside the core (ports, bias lines and the bias cell's inner nodes) left gmin and source stepping failing, and nodesets inside the core are not used because the core will be replaced by its extracted layout.
Source stepping alone (``noopiter gminsteps=0``) converged for one sample of eight.
A power-up transient with ``uic`` left vcm 4 mV low after 4 us and cost more than the transient it would replace.
The ``optran`` command takes its step before its final time, and the first attempt with the two swapped failed.
The deck now takes every operating point from a 20 us transient (``optran 0 0 0 50n 20u 0``).
A first check that v1p and ap stay within 20 uV until osc_en rises failed 7 of 30 samples, all on v1p (up to 5 mV).
The section has no termination in this bench, so its differential mode is barely damped and still rings after 20 us, while the master's nodes had settled to within 1 uV.
The check now holds ap and an only, the nodes whose start the transient depends on, and all 30 samples pass with 0.8 to 2.2 uV.
