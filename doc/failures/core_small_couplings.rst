Small couplings of the extracted core
=====================================

With the compact leaves, the local switches and the straps, the core bench at tt took 8.5 CPU minutes against 2.7 before, with the same number of timepoints (4,303 against 4,336).
The extraction held 5,694 capacitors on 623 nets, 3,766 of them below 0.1 fF with 95 fF in all, and most of them couple the code lines, vdd and the straps to every bit node.
A 1.5 us run of the same deck took 366 CPU seconds as extracted, 302 with every coupling to vdd and the code lines moved to vss, 66 with every coupling below 0.1 fF removed, and 60 with each of them folded to vss on both of its nets.
The small couplings fill the sparse matrix, so they cost most of the time for under 1 percent of the wiring capacitance.

The simulated netlist therefore folds every coupling below 0.1 fF between two nets other than vss to vss on both nets, one capacitor a net, which keeps each net's total capacitance.
The core bench at tt then took 3.0 minutes with the master at 1.931 MHz.
Against Magic's netlist the fold moves the drawn arrays by at most 0.13 percent (C_L2 at code 0, where couplings across the two sides become capacitance to ground) in the AC run of `make array-steps`, which now compares the joined netlist with the folded one.
