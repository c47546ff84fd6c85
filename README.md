# faithcutoff

faithcutoff is a fifth-order elliptic gm-C lowpass channel filter for the 2 MHz low-IF receiver of a wrist-worn chip, on IHP SG13G2 with 1.2 V sg13_lv devices. The passband edge is 2.55 MHz (the gain 0.3 dB below its 100 kHz value) and the passband ripple is below 0.3 dB. A master oscillator built from the same transconductor and capacitor-array cells is locked to a 16 MHz reference by a five-step frequency-locked successive approximation, and the 5-bit code it finds is applied to every capacitor array of the filter.

The design carries the gm-C ladder of F. Beffa, "A Low-Power CMOS Bluetooth Transceiver" (ETH Zurich, 2003), section 6.7, from 1.8 V to 1.2 V. A degenerated pair's Gm sits near 1/R and a charge-pump loop filter has no headroom at 1.2 V, so tuning moves from Gm to binary MIM arrays and the tuning loop becomes digital.

## 1 Block diagram

The ladder, the master and the logic are connected as shown below.

```
             +-------------------------------- ladder --------------------------------+
 inp, inn -->| Gin  C1  [gyrator L2 || C2]  C3  [gyrator L4 || C4]  C5  termination   |--> outp, outn
 (2 kohm)    | term.      (core: master and L2 section)                                |    (0.5 pF a side)
             +----------------------^----------------------------------------------------+
                                    | b4..b0 (every array, through sg13g2 buffers)
 clk 16 MHz -->[ tune_fsm ]<-- osc --[ comparator ]<--[ master: two integrators, damping,
 start, en  -->[   (SV)   ]-- osc_en ------------------>  limiter, C_A, C_B, precharge   ]
 ibias 10 uA -->[ bias: cascoded PMOS mirror, bias lines, vcm = vdd/2 ]--> every tail
```

After `en` rises the filter runs at the reset code 14. A rising `start` turns on the master and the comparator, waits 64 clock cycles, and resolves the code from bit 4 down. Each trial skips 2 oscillator periods and counts 16 MHz cycles over the next 16. A bit is kept while the count is below the target of 131, because the master is still fast. After bit 0 `done` rises and `osc_en` falls, which turns off the master and the comparator. A watchdog of 320 cycles per trial returns the code to 14 and keeps `done` low.

## 2 Blocks

Each block is one hand-written SPICE subcircuit in cells/, and the logic is SystemVerilog in rtl/. The table lists them.

| Block | File | Content |
|---|---|---|
| gm | cells/gm.spice | degenerated NMOS pair, regulated NMOS cascodes, degenerated and cascoded PMOS loads on vcmfb, G = 50 uS |
| cmfb | cells/cmfb.spice | two gate-sensing pairs and a replica load, one per node |
| cap_array | cells/cap_array.spice | shunt array: floating and grounded fixed MIM, five grounded binary bits |
| cap_series | cells/cap_series.spice | one side of the C2 or C4 coupling array, series switch at the node end |
| core | cells/core.spice | master oscillator beside the L2 gyrator section with the C1 and C_L2 arrays |
| ladder | cells/ladder.spice | 11 units, 7 arrays, 5 CMFB amplifiers, -6 dB passband gain |
| comparator | cells/comparator.spice | continuous-time comparator with about 6 mV of hysteresis |
| bias | cells/bias.spice | cascoded PMOS mirror from the 10 uA input, bias lines, vcm |
| tune_fsm | rtl/tune_fsm.sv | frequency-locked successive approximation, one 16 MHz clock domain |
| faithcutoff | cells/faithcutoff.spice | top level, logic through d_cosim, code lines through sg13g2 buffers |

The ports of the top level are listed below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential IF input, common mode 0.6 V |
| outp, outn | out | filtered differential output |
| clk | in | 16 MHz reference |
| ibias | in | 10 uA bias current, sunk from the pin |
| en | in | enable, low resets the logic and turns off every current |
| start | in | rising edge starts a calibration |
| code4..code0 | out | tuning code |
| done | out | calibration finished |
| vcm | out | common-mode reference |
| vdd, vss | supply | 1.14 to 1.26 V |

## 3 Results

RESULTS_TABLE

## 4 Use

The main job is a whole-circuit calibration at the typical corner. It builds the co-simulation library, runs the calibration transient with every analog block as transistors, then runs the filter in AC and with a 1 MHz tone at the code found, and prints the code, `done`, the calibration time, the supply current, the edge, the attenuation at 5 MHz, the ripple and HD3:

```
make calibrate
```

The project's own tests (measurement code, the co-simulated logic) run with:

```
make test
```

Sign-off of every configuration in signoff/ runs with `make signoff`, and CI runs `.ci/run`, which installs what it uses, builds, runs `make test` and then `signoff run` on each configuration.

## 5 Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with its XSPICE code models and the vlnggen script, Verilator, Python 3 with NumPy and pytest, and the IHP SG13G2 kit in $PDK_ROOT. `signoff` judges the project and is not part of it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending, with its reason.
