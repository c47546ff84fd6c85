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

array_steps.csv does not come from the model. It was made from the extracted core with `make array-steps`, which runs `scripts/array_steps.py` on the signed-off netlist (every unit switch, fingers merged, couplings below 0.1 fF folded to vss) and on the same netlist with each bit's unit switches and bit nodes joined (`scripts/merge_fingers.py --join-bits`). Each array is driven on its own, differentially about 0.6 V, with its bit nodes free, every other net on a DC source and the code lines static. A bit's step is given per unit of the bit, so 1 is the ideal step, and the status is met where every bit lies within 0.1 of it and the joined netlist within 0.1 percent of the signed-off one.

## Ladder at the hot crossings

crossings.csv comes from transistors, the ladder with the extracted core, and was made with `make crossings`. At ss_cold and at the two hot crossings (ff MOS with low R and C at 70 C and 1.14 V, ff MOS with high R and C at 70 C and 1.26 V) the master runs at codes 0, 14 and 31, the tuning logic finds the code on the master model, and the ladder's AC at that code gives the edge, its error, the ripple and the attenuation at 5 MHz (benches/ladder_ac.py, benches/records.toml).

## RC extraction

series_resistance.csv and rc_core.csv come from the core extracted with wire resistance, made with `make rc-records`. series_resistance.csv gives each array net's effective series resistance (`scripts/series_resistance.py`, the Elmore sum over its capacitors at code 31) from its feed, from its best-placed node and from the worst device terminal, against 1/(1000 w C) at 3.2 MHz. rc_core.csv gives the section's admittances at ss_cold (benches/core_ac.py): C1 and C_L2 with the losses of V1 and X2, and the phases of two section units, at the code that the tuning logic finds on the master's block runs of the C-only netlist, on the C-only and on the RC netlist. The master is run on the C-only netlist only, because a 2.5 us master transient on the RC netlist did not finish in 30 minutes.

## Mismatch contributors

mismatch_contributors.csv is not a model record. It comes from the mismatch bench on the extracted core at tt and was made with

```
make mismatch-contributors MISMATCH_N=10
```

which runs the bench once with every device's mismatch drawn and once for each group of scripts/mismatch_groups.py with only that group's mismatch drawn (mm_ok=0 on every other device of the core), over the same fixed-seed samples, and then `scripts/mismatch_table.py`. Its first line names the command, the number of samples and the core. The bias cell and the comparator keep their mismatch in every run. Switching one device's mismatch off changes the draws of the devices after it, so each group's devices take other values than in the whole run, and the rows are separate estimates, not parts of the same samples.
