Master transient length
=======================

The master bench's transients were cut from 9 to 7 us to save CPU time, and tt and ss_cold gave every figure unchanged.
At ss_hot the master runs at 1.17 MHz at code 31, so 6 us after osc_en holds too few peaks for the final amplitude, and the bench stopped there with 'the run is too short to know the final amplitude'.
The transients are back at 9 us.
