# ============================================================================
# Makefile
# Tuning logic co-simulation library and its smoke test
# ============================================================================

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD   := $(ROOT)/build/cosim
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
NGSPICE ?= ngspice

SOURCES := $(ROOT)/rtl/tune_fsm.sv $(ROOT)/rtl/tune_cosim.sv
LIBRARY := $(BUILD)/tune_cosim.so

.PHONY: all cosim lint smoke clean

all: cosim

cosim: $(LIBRARY)

# ---------------------------------------------------------------- library
# vlnggen names its output after the first argument ending in .v and ignores
# .sv files, so the wrapper is linked in as tune_cosim.v. vlnggen exits with
# status 0 even when Verilator fails, so the library is removed first and
# checked afterwards.
$(LIBRARY): $(SOURCES) $(ROOT)/rtl/Makefile
	mkdir -p $(BUILD)
	rm -f $@ $(BUILD)/inputs.h
	ln -sf ../../rtl/tune_cosim.sv $(BUILD)/tune_cosim.v
	cd $(BUILD) && $(NGSPICE) $(VLNGGEN) -- --top-module tune_cosim \
		-Wall $(ROOT)/rtl/tune_fsm.sv tune_cosim.v > vlnggen.log 2>&1
	test -f $@ || { cat $(BUILD)/vlnggen.log; exit 1; }

# ---------------------------------------------------------------- checks
lint:
	verilator --lint-only -Wall --top-module tune_cosim $(SOURCES)

# The deck names the library through $ROOT, as signoff substitutes it.
smoke: $(LIBRARY)
	sed 's|\$$ROOT|$(ROOT)|g' $(ROOT)/benches/cosim_smoke.sp > $(BUILD)/cosim_smoke.sp
	cd $(BUILD) && $(NGSPICE) -b cosim_smoke.sp

clean:
	rm -rf $(BUILD)
