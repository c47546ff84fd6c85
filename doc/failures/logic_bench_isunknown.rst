Unknown-output check in the logic bench
=======================================

The first run of the logic bench failed every case with an unknown output,
although each value it printed was known (code 10000, done 0, osc_en 1).
Icarus 13 returned true from ``$isunknown`` on the concatenation of code, done
and osc_en for known values. The check now compares the reduction XOR of the
outputs with ``1'bx``, which is unknown exactly when one bit is.
