Tuning state machine in d_cosim, smoke test
* ============================================================================
* cosim_smoke.sp
* Tuning state machine co-simulation smoke test
* ============================================================================

* With a fixed oscillator every trial sees the same count, 16 x 16 MHz / fosc.
* At 2.0 MHz the count is 128, below the target of 131, so every bit is kept
* (code 31). At 1.90 MHz it is 134.7, so every bit is cleared (code 0). Start
* takes about 3 clock cycles to reach the search, the master settles for 64
* and each trial spans about 18 oscillator periods, so done follows start by
* 48.85 us at 2.0 MHz and 51.41 us at 1.90 MHz. With osc stuck the watchdog
* expires 3 + 64 + 320 cycles after start (24.16 us), so osc_en falls, done
* stays low and the code returns to 14.

.param vdd = 1.2

* ---------------------------------------------------------------- stimulus
vclk    clk   0    PULSE(0 {vdd} 0 1n 1n 30.25n 62.5n)
ven     en    0    PWL(0 0  0.5u 0  0.501u {vdd}  56u {vdd}  56.001u 0
+                      60u 0  60.001u {vdd}  116u {vdd}  116.001u 0
+                      120u 0  120.001u {vdd})
vstart  start 0    PWL(0 0  1.03u 0  1.031u {vdd}  55u {vdd}  55.001u 0
+                      61.03u 0  61.031u {vdd}  115u {vdd}  115.001u 0
+                      121.03u 0  121.031u {vdd})

* Two oscillators in series, each limited by its pulse count, give 2.0 MHz,
* then 1.90 MHz, then a stuck-low osc.
vfast   osc   slow PULSE(0 {vdd} 0.2u 1n 1n 249n 500n 111)
vslow   slow  0    PULSE(0 {vdd} 60.2u 1n 1n 262.16n 526.32n 110)

* ---------------------------------------------------------------- logic
.model to_logic   adc_bridge(in_low = {vdd/2} in_high = {vdd/2})
.model to_analog  dac_bridge(out_low = 0 out_high = {vdd})
.model tune_logic d_cosim simulation="$ROOT/build/cosim/tune_cosim.so"

ainputs [clk osc start en] [clk_d osc_d start_d en_d] to_logic
afsm    [osc_d start_d en_d clk_d] [osc_en_d done_d code4_d code3_d code2_d code1_d code0_d] tune_logic
aoutputs [osc_en_d done_d code4_d code3_d code2_d code1_d code0_d]
+        [osc_en done code4 code3 code2 code1 code0] to_analog

bcode   code  0    V = 16*(v(code4) > {vdd/2}) + 8*(v(code3) > {vdd/2})
+                    + 4*(v(code2) > {vdd/2}) + 2*(v(code1) > {vdd/2}) + (v(code0) > {vdd/2})

.control
set num_threads = 1
save v(code) v(done) v(osc_en) v(start)
tran 10n 150u

* ---------------------------------------------------------------- measures
let half = 0.6
let missing = -1

let fast_start = missing
let fast_done_at = missing
meas tran fast_start when v(start) = 0.6 rise = 1 td = 0
meas tran fast_done_at when v(done) = 0.6 rise = 1 td = 0
meas tran fast_code_value find v(code) at = 54u
meas tran fast_done_level find v(done) at = 54u

let slow_start = missing
let slow_done_at = missing
meas tran slow_start when v(start) = 0.6 rise = 1 td = 60u
meas tran slow_done_at when v(done) = 0.6 rise = 1 td = 60u
meas tran slow_code_value find v(code) at = 114u
meas tran slow_done_level find v(done) at = 114u

let stuck_start = missing
let stuck_on = missing
let stuck_off = missing
meas tran stuck_start when v(start) = 0.6 rise = 1 td = 120u
meas tran stuck_on when v(osc_en) = 0.6 rise = 1 td = 120u
meas tran stuck_off when v(osc_en) = 0.6 fall = 1 td = 120u
meas tran stuck_code_value find v(code) at = 149u
meas tran stuck_done_level find v(done) at = 149u
meas tran stuck_osc_en_level find v(osc_en) at = 149u

* ---------------------------------------------------------------- figures
let fast_code = floor(0.5 + fast_code_value)
let fast_done = fast_done_level gt half
echo "fast_code = $&fast_code"
echo "fast_done = $&fast_done"
if fast_start > 0 and fast_done_at > fast_start
  let fast_cal_us = (fast_done_at - fast_start) * 1e6
  echo "fast_cal_us = $&fast_cal_us"
else
  echo "fast_cal_us not measured"
end

let slow_code = floor(0.5 + slow_code_value)
let slow_done = slow_done_level gt half
echo "slow_code = $&slow_code"
echo "slow_done = $&slow_done"
if slow_start > 0 and slow_done_at > slow_start
  let slow_cal_us = (slow_done_at - slow_start) * 1e6
  echo "slow_cal_us = $&slow_cal_us"
else
  echo "slow_cal_us not measured"
end

let stuck_code = floor(0.5 + stuck_code_value)
let stuck_done = stuck_done_level gt half
let stuck_osc_en = stuck_osc_en_level gt half
echo "stuck_code = $&stuck_code"
echo "stuck_done = $&stuck_done"
echo "stuck_osc_en = $&stuck_osc_en"
if stuck_start > 0 and stuck_on > stuck_start and stuck_off > stuck_on
  let stuck_watchdog_us = (stuck_off - stuck_start) * 1e6
  echo "stuck_watchdog_us = $&stuck_watchdog_us"
else
  echo "stuck_watchdog_us not measured"
end
.endc

.end
