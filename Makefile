# ============================================================================
# Makefile
# Build, tests and sign-off of faithcutoff
# ============================================================================
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
PYTHON_EXE ?= python3

.PHONY: all cosim layout sim-netlist layout-picture plots flow test calibrate signoff clean model-runs records crossings \
	array-steps merge-check rc-records mismatch-contributors mismatch-runs mismatch-table

all: cosim sim-netlist

# ---------------------------------------------------------------- build
cosim:
	$(MAKE) -C rtl cosim

# drawn core, from the kit's PCells
layout:
	$(PYTHON_EXE) scripts/core_layout.py build/gds/core.gds

# simulated netlist of the drawn core, Magic's fingers merged
sim-netlist: layout
	signoff extract signoff/core.toml core -D sim= --to build/magic
	mkdir -p build/extracted
	python3 scripts/merge_fingers.py build/magic/core.spice build/extracted/core_sim.spice
	python3 scripts/merge_fingers.py --join-bits build/magic/core.spice build/extracted/core_joined.spice

# the joined netlist against the signed-off one in AC at codes 0, 14 and 31
merge-check: sim-netlist
	python3 scripts/array_steps.py build/extracted/core_sim.spice build/extracted/core_joined.spice \
	    build/merge_check build/merge_check.csv

# bit steps of the drawn arrays in AC at tt, on the signed-off netlist and on
# the netlist with each bit's unit switches joined, committed
array-steps: sim-netlist
	python3 scripts/array_steps.py build/extracted/core_sim.spice build/extracted/core_joined.spice \
	    build/array_steps doc/records/array_steps.csv

# datasheet curves from the last sign-off run and the model records, committed
plots:
	python3 scripts/plots.py build/signoff/faithcutoff

# picture of the core for the documentation, committed
layout-picture:
	$(PYTHON_EXE) scripts/core_layout.py build/gds/core.gds doc/core_layout.png

# ---------------------------------------------------------------- logic
# stock OpenROAD flow of tune_fsm into build/flow, read by the flow and reset benches
flow:
	flow/run.sh

# ---------------------------------------------------------------- checks
test: cosim
	python3 -m pytest -q tests

# whole-circuit calibration, then edge and attenuation at the code found
calibrate: cosim sim-netlist
	signoff sim signoff/faithcutoff.toml system --corner $(CORNER)

signoff: cosim sim-netlist
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ---------------------------------------------------------------- model records
# The model bench at each corner writes the parameter files, then the records
# run on the model alone and are committed under doc/records.
RECORD_CORNERS := tt ss_cold ss_hot ff_cold

model-runs: cosim sim-netlist
	@for corner in $(RECORD_CORNERS); do \
	    signoff sim signoff/faithcutoff.toml model --corner $$corner --out build/records/$$corner \
	        || echo "model bench at $$corner did not pass, see build/records/$$corner"; \
	done

records: model-runs
	python3 scripts/model_records.py build/records doc/records

# ---------------------------------------------------------------- crossings
# The ladder at the code that the tuning logic finds on the master's block runs,
# at ss_cold and at the two hot crossings, for the phase leads and the prototype.
CROSSING_CORNERS := ss_cold ff_lowrc_hot ff_highrc_hot

crossings: cosim sim-netlist
	@for corner in $(CROSSING_CORNERS); do \
	    signoff sim benches/records.toml ladder_ac --corner $$corner --out build/crossings/$$corner || exit 1; \
	done
	@{ echo "# made by make crossings (benches/ladder_ac.py), extracted core"; \
	   head -n 1 build/crossings/ss_cold/spec/ladder_ac/ss_cold/ladder_ac.csv; \
	   for corner in $(CROSSING_CORNERS); do tail -n 1 build/crossings/$$corner/spec/ladder_ac/$$corner/ladder_ac.csv; done; \
	} > doc/records/crossings.csv
	@cat doc/records/crossings.csv

# ---------------------------------------------------------------- mismatch contributors
# The mismatch bench on the extracted core with every device's mismatch drawn
# (plain), and once for each group of MISMATCH_GROUPS with only that group's
# mismatch drawn, over the same MISMATCH_N fixed-seed samples at tt. The groups
# are those of scripts/mismatch_groups.py, joined by +, and must cover every
# device once. Each configuration is signoff/faithcutoff.toml with the core's
# extracted netlist replaced, nothing else changed.
MISMATCH_N      ?= 10
MISMATCH_GROUPS ?= pair_degen unit_bias cmfb+limiter_start arrays
MISMATCH_CORES  ?= 2
MISMATCH_SETUP  := build/mismatch_setup

mismatch-contributors: mismatch-runs
	$(MAKE) mismatch-table

mismatch-runs: sim-netlist
	rm -rf build/mismatch $(MISMATCH_SETUP)
	mkdir -p build/mismatch $(MISMATCH_SETUP)
	python3 scripts/mismatch_groups.py build/extracted/core_sim.spice $(MISMATCH_SETUP) $(MISMATCH_GROUPS)
	git rev-parse --short HEAD > $(MISMATCH_SETUP)/commit
	git status --porcelain -- cells scripts/core_layout.py scripts/merge_fingers.py > $(MISMATCH_SETUP)/changed
	@for group in $(MISMATCH_GROUPS); do \
	    sed 's#^extracted = "build/extracted/core_sim.spice"$$#extracted = "$(MISMATCH_SETUP)/'$$group'.spice"#' \
	        signoff/faithcutoff.toml > $(MISMATCH_SETUP)/$$group.toml; \
	    test "$$(diff signoff/faithcutoff.toml $(MISMATCH_SETUP)/$$group.toml | grep -c '^>')" = 1 \
	        || { echo "no single core netlist line to replace in signoff/faithcutoff.toml"; exit 1; }; \
	done
	@# A missed row is a figure here, so the status is not read: the table
	@# needs every sample's ratio and fails without it.
	@for group in plain $(MISMATCH_GROUPS); do \
	    config=$(MISMATCH_SETUP)/$$group.toml; test $$group = plain && config=signoff/faithcutoff.toml; \
	    echo "signoff sim $$config mismatch --corner tt --samples $(MISMATCH_N) --out build/mismatch/$$group"; \
	    signoff sim $$config mismatch --corner tt --samples $(MISMATCH_N) -j $(MISMATCH_CORES) \
	        --out build/mismatch/$$group > $(MISMATCH_SETUP)/$$group.log 2>&1; \
	    tail -n 3 $(MISMATCH_SETUP)/$$group.log; \
	done

mismatch-table:
	python3 scripts/mismatch_table.py --samples $(MISMATCH_N) \
	    --command "make mismatch-contributors MISMATCH_N=$(MISMATCH_N) MISMATCH_GROUPS='$(MISMATCH_GROUPS)'" \
	    --core "extracted core of commit $$(cat $(MISMATCH_SETUP)/commit)$$(test -s $(MISMATCH_SETUP)/changed && echo ' with uncommitted cell or layout changes')" \
	    build/mismatch plain $(MISMATCH_GROUPS) > $(MISMATCH_SETUP)/table.csv
	cp $(MISMATCH_SETUP)/table.csv doc/records/mismatch_contributors.csv
	@cat doc/records/mismatch_contributors.csv

# ---------------------------------------------------------------- RC records
# The core extracted with wire resistance beside its C-only extraction: each
# array net's series resistance, and the section's admittances at ss_cold at
# the code that the tuning logic finds on the master's block runs.
RC_CSV = spec/core_ac/ss_cold/core_ac.csv

rc-records: cosim sim-netlist
	mkdir -p build/rc
	sed 's/^parasitics = "c"/parasitics = "rc"/' signoff/core.toml > build/rc/core_rc.toml
	signoff extract build/rc/core_rc.toml core -D sim= --to build/rc/magic
	python3 scripts/merge_fingers.py build/rc/magic/core.spice build/rc/core_sim.spice
	python3 scripts/series_resistance.py build/rc/magic/core.spice doc/records/series_resistance.csv
	{ sed 's|^netlist = "build/extracted/core_joined.spice"|netlist = "build/rc/core_sim.spice"|' signoff/faithcutoff.toml; \
	  sed -n '/^# -*  *hot crossings/,$$p' benches/records.toml; } > build/rc/records_rc.toml
	signoff sim benches/records.toml core_ac --corner ss_cold --out build/rc/c_ss_cold
	code=$$(tail -n 1 build/rc/c_ss_cold/$(RC_CSV) | cut -d, -f2); \
	    CORE_AC_CODE=$$code signoff sim build/rc/records_rc.toml core_ac --corner ss_cold --out build/rc/rc_ss_cold
	@{ echo "# made by make rc-records (benches/core_ac.py) at ss_cold, extracted core, C only and RC"; \
	   echo "netlist,$$(head -n 1 build/rc/c_ss_cold/$(RC_CSV))"; \
	   echo "c,$$(tail -n 1 build/rc/c_ss_cold/$(RC_CSV))"; \
	   echo "rc,$$(tail -n 1 build/rc/rc_ss_cold/$(RC_CSV))"; \
	} > doc/records/rc_core.csv
	@cat doc/records/rc_core.csv

clean:
	rm -rf build
