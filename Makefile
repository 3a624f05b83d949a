PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/bandtrim_clock.toml
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all tables kit rtl gds tb test check signoff plots crossings model sweep datasheet layout clean

all: kit rtl gds

-include mk/logic.mk

tables:
	$(PYTHON) tools/tables.py --out tables

# run-time copy of the one kit cell that loads CLK_OUT in the benches
kit: build/kit/sky130_fd_sc_hd__dlclkp_1.spice

build/kit/sky130_fd_sc_hd__dlclkp_1.spice: $(KIT_CELLS)
	mkdir -p $(dir $@)
	awk '/^\.subckt sky130_fd_sc_hd__dlclkp_1 /{keep=1} keep{print} keep&&/^\.ends/{exit}' $< > $@
	grep -q '^\.ends' $@

tb: kit rtl
	signoff sim $(CONFIG) clock --corner $(CORNER) --samples 0 --at vdd=$(VDD) --at temp=$(TEMP)

test: kit rtl
	$(PYTHON) -m pytest -q

signoff: kit rtl
	signoff run $(CONFIG)

# each block's shortest bench at the crossings, outside CI; the table goes to doc/crossings.rst
crossings: kit rtl
	PYTHONPATH=. $(PYTHON) tools/crossings.py

# the drawn core
gds: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(PYTHON) layout/core.py $@

# the core drawn, checked (DRC, LVS, extraction, the loop on the extracted core), then the
# untrimmed clock on the extracted core at tt
layout: kit rtl gds
	signoff run signoff/bandtrim_core.toml
	signoff sim $(CONFIG) untrimmed --corner tt --samples 0

model sweep datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build

# the project's test command: unit tests, then every sign-off configuration, whole; the
# configurations run side by side, each into its own log, which is printed when all have ended
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: kit rtl
	$(PYTHON) -m pytest -q
	mkdir -p build/check
	pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; exit $$status

# calibration plots from the clock-bench waveforms of the last sign-off run, and the core's layout
# drawn with the kit's KLayout colours (PYTHON_EXE has the klayout module)
CLOCK_RUNS := build/signoff/bandtrim_clock/spec/clock
PYTHON_EXE ?= python3
plots: gds
	$(PYTHON_EXE) tools/plot_layout.py build/gds/core.gds doc/core_layout.png
	PYTHONPATH=. $(PYTHON) tools/plot_calibration.py $(CLOCK_RUNS)/tt/clock.dat doc/calibration_tt.png \
	  --title "Calibration at tt, 1.8 V, 27 C (clock bench)"
	PYTHONPATH=. $(PYTHON) tools/plot_calibration.py $(CLOCK_RUNS)/ss/clock.dat doc/calibration_ss.png \
	  --vdd 1.6 --title "Calibration at ss, 1.6 V, -20 C (clock bench)"
