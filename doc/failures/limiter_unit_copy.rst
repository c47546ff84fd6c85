Master limiter as a copy of the unit's pair
===========================================

A limiter built as a cross-coupled copy of the unit's degenerated pair at the unit's 30 uA made the master settle at 420 mV peak differential and run 26 percent slow at code 14.
Its current equals the damping unit's, so at large amplitude both saturate at the same current and only the integrators' own compression stops the growth.
The limiter stays an undegenerated weak-inversion pair at 10 uA, whose current sets the amplitude against the damping conductance, and copies of the unit loads now feed that current so the CMFB of node A only trims it.
