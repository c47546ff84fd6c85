Ladder operating point from nodesets
====================================

The whole ladder reaches no operating point by Newton, gmin or source stepping, and the span and offset decks lived on ngspice's transient fallback.
Nodesets at the ladder nodes and the CMFB lines alone did not help, and a full set of 528 nodesets taken at tt converged at tt, ff_cold and ss_hot but not at ss_cold.
The span bench now settles each code by a 20 us power-up transient, writes that state as nodesets, and finds the operating point by Newton from it, and the offset deck takes its figure from the settled transient itself.
