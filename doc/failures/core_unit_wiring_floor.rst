Unit inner wiring above its aim
===============================

The compact unit was drawn for at most 40 fF of extracted wiring on the inner nets of one unit, against 204.5 fF on the unit of two tiers with a Metal3 track for each net.
It reached 68.6 fF. The CMFB amplifier went from 26.8 to 9.3 fF.
The figures come from the inner wiring measurement on the merged extraction of the core, and the table gives the unit's steps.

===================================================================  ===============
Unit                                                                 inner wiring,
                                                                     fF, extracted
===================================================================  ===============
two tiers, a Metal3 track a net                                      204.5
compact, 0.5 um bus pitch, dummies on a vss bus, four 5.5 um         80.5
segments a resistor
dummies on the substrate tie, 0.8 um bus pitch                       73.1
three 7.335 um segments a resistor, no tail bus over the resistors   69.5
booster gate contact beside the cascode                              68.6
the same at 1.2 um bus pitch, 4.8 um higher, not kept                68.0
===================================================================  ===============

Most of what is left lies in the devices themselves.
Extracted alone, the unit's devices with their gate bars and ties but without any routing metal carry 89.4 fF over all nets of the leaf, and the whole leaf 128.8 fF, so all routing of the leaf, port nets included, adds about 39 fF.
Magic gives each Metal1 stripe beside a gate 49 aF per um of edge, so the four-finger 20 um devices alone put 2 to 3 fF on each of the pair drains, sources and booster outputs, and the 30 fingers of the tail about 3 fF on the tail.
The common-centroid pair keeps the pair drains and sources on buses across the whole pair, 12 to 15 um long.
The aim of 40 fF therefore needs fewer or shorter fingers, which changes the unit's sizes, and is left open.
