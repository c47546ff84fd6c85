Ripple of the 0.3 dB prototype left no margin
=============================================

With the 0.3 dB prototype the ripple row could at best equal its 0.3 dB limit, because the prototype's own minima already sit there, and the ladder gave 0.31 dB.
The prototype was moved to 0.2 dB ripple with the same order and stopband edge, rescaled so that the gain is 0.3 dB down at 2.55 MHz, which is the edge definition.
The ladder then gave 0.21 dB ripple and 49.7 dB attenuation at 5 MHz at code 14 and tt.
