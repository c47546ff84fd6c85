CMFB phase margin at node X2, code 0
====================================

With 1/2 um sense devices the common-mode loop at X2 and code 0 crossed unity at 13.5 MHz with 57.8 degrees of phase margin at tt.
The pole at the load gates (about 30 MHz) sits too close to that crossing, because the node's common-mode capacitance is smallest at code 0.
The sense devices were lengthened to L = 5 um, which gives at least 64.7 degrees at every corner with the default cg.
