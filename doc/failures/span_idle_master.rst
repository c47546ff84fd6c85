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
The row needs defined levels on the master units' inner nodes while the master is off, and until then the tuning span at ss_cold has no figure.
