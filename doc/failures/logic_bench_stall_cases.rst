Stall cases of the logic bench
==============================

The first stall cases stopped the master after a number of rises counted from
the rise of osc_en. The master also runs during the 64 settling cycles, about
eight periods at code 16, so the case meant for the count of the first trial
stalled in its skip, where the watchdog of the skip state trips as well. A
state machine without the watchdog in the count state still passed it. The
stall is now placed by clock cycles from the start edge, trial starts are
taken from the code changes, and each stall case checks the trial it stalled
in and that the watchdog trips exactly 320 cycles after that trial began.
