Calibration clock cost half the timepoints
==========================================

The whole-circuit calibration at tt took 72,683 timepoints, about 970 a microsecond before start with only the clock moving.
The clock pin carried a 20 fF wire load behind the 100 ohm source, and this 2 ps corner made every edge stiff, with steps down to 0.4 ps.
A smooth clock from a behavioural source (tanh of a sine, no breakpoints) kept the capacitor and cost 950 timepoints a microsecond, because the truncation error then followed the whole edge.
A larger maximum step (31.25 ns) and ``.option minbreak=2n`` changed nothing.
The clock pin feeds only the logic, so its wire load was removed, which leaves 464 timepoints a microsecond before start, all of them in the steps that regrow after the four corners of each period.
Those steps restart at a tenth of the step cut at the corner, which scales with the edge, so 4 ns edges save 8 percent in the trials.
Start now rises at 1 us instead of 2 us, and the supply current is averaged over 1 us ending 1.5 us after done instead of over the last 2 us of 2500 timepoints after done. The run then takes 39,411 timepoints with the same code, edge, attenuation, ripple and HD3, cal_us 2 ns longer (the later clock threshold crossing) and the supply current 0.01 percent lower.
