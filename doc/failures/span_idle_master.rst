Span bench at ss_cold and the idle master
=========================================

At ss_cold the span bench finds no Newton operating point from its settled state at codes 0, 5 and 31 alike, with the extracted core, and every run falls back to the transient operating point, which the bench refuses.
The schematic core at ss_cold and the extracted core at tt solve at once.

In the span bench the master is off. Its tail line vbn_m is pulled to vss and its load gates to vdd, so the pair drains and sources, booster outputs and tails of its three units sit between devices that carry only leakage.
After the 20 us settling at -10 C, 24 of these master nodes are still 10 mV to 0.1 V from their operating point (booster outputs at 0.22 V against 0.12 V), and their conductances are too small for Newton to pull them in.

The nodesets of one code-0 run were changed in groups, and the table gives what each change did to the Newton solution.

=================================================================  ==================
Nodesets changed                                                   Newton
=================================================================  ==================
those 24 master nodes, to the transient operating point            converges at once
the 94 bit nodes, to 0 V or left out                               fails
the 46 floating wiring nets, to the transient operating point      fails
every other core node, to the transient operating point            fails
=================================================================  ==================

Neither a 1 Tohm shunt on every node, nor a larger gmin, nor 1000 iterations helped.

Left without nodesets, the master's inner nodes let Newton converge at once at ss_cold, but at tt and code 0 the same change sent it through gmin and source stepping to the transient operating point.
The span bench therefore tries Newton alone from the whole settled state first, and where that fails it leaves out the nodesets of the master's units and CMFBs for a second Newton run, never the transient operating point. The second run first also allowed gmin and source stepping, which cost about 75 s a code at ss_cold and converged nowhere Newton alone did not, so it runs Newton alone.
The table gives the span bench before and after the change.

========  ============================  ============================
Corner    before                        after
========  ============================  ============================
tt        1.8188 (3.3584, 1.8465 MHz)   1.8188 (3.3584, 1.8465 MHz)
ss_hot    1.8375 (2.7157, 1.4779 MHz)   1.8375 (2.7157, 1.4779 MHz)
ff_cold   1.7876 (4.1656, 2.3303 MHz)   1.7876 (4.1656, 2.3303 MHz)
ss_cold   no figure                     1.4827 (2.3451, 1.5817 MHz)
========  ============================  ============================

At tt, ss_hot and ff_cold the first try converges, so nothing there moves.
At ss_cold the second try converges by Newton alone at codes 0 and 31, in 26 s for the whole bench.
The span at ss_cold misses the 1.667 row, because the ladder's gain at code 0 falls 0.39 dB below its 100 kHz value near 2.55 MHz and crosses the edge line early (failure note on the ripple and span at ss_cold with the drawn core).
At ss MOS with low R and C, -10 C and 1.14 V, a crossed corner, neither try converges at code 0, since the open bit nodes also sit far from their level after the settling.

In the design the idle master would get defined levels from NMOS switches on osc_enb that pull each master unit's tail and booster outputs to vss.
The pair, its sources and drains then sit at vss with the cascodes off, and the PMOS load nets would still need the same check.
It changes the drawn core and was neither drawn nor simulated.
Once the PMOS cascode gate line moved onto its weak diode (failure note on the unit gain at ff MOS, 70 C and 1.14 V), neither try converges at ss_cold at code 0 either, so the tuning span at ss_cold has no figure again.
The system, noise and model benches share this settling and Newton run, and take the transient operating point only where Newton fails (failure note on the AC operating point of the ladder).
