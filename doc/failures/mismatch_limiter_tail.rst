Master limiter tail mismatch
============================

The master-to-section ratio spread by 0.74 percent (sigma/mean) over 10 samples at tt with every device's mismatch drawn, against the stretch goal of 0.5 percent.
With one group's mismatch drawn at a time, the CMFB amplifiers with the limiter and start devices gave 0.44 percent, the units' cascodes, boosters, loads and tails 0.20, the input pairs and degeneration resistors 0.13, and the arrays with their switches 0.07.
The limiter's tail (20/1 um, 10 uA from vbn_m) runs in weak inversion at a gm/I of 21.7 per volt, so its threshold sigma of 0.87 mV gives 1.9 percent of current, and 60 draws of the device alone gave 1.93 percent.
Its current sets the master's amplitude. A tail 1 percent wider raised the amplitude from 170.2 to 173.6 mV and lowered the ratio by 0.25 percent.
That one device gives about 0.48 percent of ratio sigma, more than half of the whole's variance.
A 1 percent wider fixed-share device in the CMFB of node A raised the ratio by 0.04 percent, and a 1 percent wider device of the limiter pair lowered it by 0.01 percent.
