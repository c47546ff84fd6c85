# Model records

These records come from the real-number model (model/), not from transistors. Each corner's parameters come from `signoff sim signoff/faithcutoff.toml model --corner C --out build/records/C`, and the records were made with

```
make records
```

which runs those four bench runs and then `python3 scripts/model_records.py build/records doc/records`. The code under test at each corner is the one that the tuning logic (rtl/tune_fsm.sv) finds on the master model. C1, C_L2 and the section units are taken from the extracted core at that code, so at the other codes C1 and C_L2 follow the steps of the schematic arrays.

The files are listed below.

| File | Content |
|---|---|
| code_sweep.csv | model edge, its error against 2.55 MHz, ripple and attenuation at 5 MHz, at every code and corner |
| tuning_span.csv | edge at code 0 over edge at code 31, against 1.25/0.75 |
| step_check.csv | edge at the code under test with the bench's 2 ns step and with half of it, against a change of 0.05 percent |
| two_tone_bluetooth.csv | two equal tones at 5 and 8 MHz, the third-order product at 2 MHz at the output and referred to the input by the passband gain |
| two_tone_inband.csv | two equal tones at 1.0 and 1.2 MHz, the products at 0.8 and 1.4 MHz against the 1 MHz tone at the output |
| calibration_histogram.csv | edge error after calibration over 1000 draws of the master frequency (Gaussian, 1.0 percent sigma, fixed seed), in 0.5 percent bins |
| calibration_summary.csv | codes reached, worst edge errors and the share of draws within 4 percent |
| array_steps.csv | each drawn array's step per bit in ideal LSB at 2.55 MHz and tt, on Magic's extraction (unjoined) and on the netlist with each bit's unit switches joined, and the joined netlist's worst difference at codes 0, 14 and 31 |

Tone levels are peak differential at the source, 2 kohm differential. The calibration record picks each draw's code with a reference of the tuning logic's search (count of 16 MHz cycles over 16 master periods, from 1, with a random first-edge phase), run on the master model's frequency per code, and `reference_search_agrees` says whether that reference gives the bench's code at the nominal master. A status column says met or missed against the 4 percent edge, the 25 percent span and the 0.05 percent step change, and a miss stays in the record.

array_steps.csv does not come from the model. It was made from the extracted core with `make array-steps`, which joins each bit's unit switches with `scripts/merge_fingers.py --join-bits` and runs `scripts/array_steps.py`. Each array is driven on its own, differentially about 0.6 V, with its bit nodes free, every other net on a DC source and the code lines static. A bit's step is given per unit of the bit, so 1 is the ideal step, and the status is met where every bit lies within 0.1 of it and the joined netlist within 0.1 percent of Magic's.

## Mismatch contributors

mismatch_contributors.csv is not a model record. It comes from the mismatch bench on the extracted core at tt and was made with

```
make mismatch-contributors MISMATCH_N=10
```

which runs the bench once with every device's mismatch drawn and once for each group of scripts/mismatch_groups.py with only that group's mismatch drawn (mm_ok=0 on every other device of the core), over the same fixed-seed samples, and then `scripts/mismatch_table.py`. Its first line names the command, the number of samples and the core. The bias cell and the comparator keep their mismatch in every run. Switching one device's mismatch off changes the draws of the devices after it, so each group's devices take other values than in the whole run, and the rows are separate estimates, not parts of the same samples.
