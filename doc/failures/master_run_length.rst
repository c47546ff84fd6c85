Master transient length
=======================

The master bench's transients were cut from 9 to 7 us to save CPU time, and tt and ss_cold gave every figure unchanged.
At ss_hot the master runs at 1.17 MHz at code 31, so 6 us after osc_en holds too few peaks for the final amplitude, and the bench stopped there with 'the run is too short to know the final amplitude'.
The transients are back at 9 us.
The transients' time step limit went from 2 to 3 ns instead, which cut the bench by about a quarter.
At tt and ss_hot every figure stayed within 0.01 percent of frequency, 0.1 mV and 0.1 degree.
At ss_cold the start-up at code 31 moved from 0.925 to 1.33 us, half a master period, because the envelope's last entry into 10 percent of its final value is taken at a peak.
