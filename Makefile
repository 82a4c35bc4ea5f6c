# Clock generator pll

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup unit loop loop-full model logic test pending times plots decks clean layout layout-plot lead-step crossings flow

# Python environment for the benches and tests
setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Unit tests of the measurement code
unit: setup
	$(PYTHON) -m pytest -q tests

# Closed loop at the typical corner: the settling run with the oscillator and divider stand-in,
# then the whole core on transistors from the lock point
loop: setup layout
	signoff sim signoff/pll.toml loop --corner tt

# The whole core on transistors for 60 reference cycles from the lag step, at every corner
FULL_CORNERS := tt ss_hot ff_cold
loop-full: setup layout
	for corner in $(FULL_CORNERS); do \
		signoff sim $(EXTRA) loop_full --corner $$corner --out build/signoff/loop_full_$$corner || exit 1; \
	done

# Model bench (characterisation, calibration, loop figures and ramps) at the typical corner
model: setup
	signoff sim signoff/pll.toml model --corner tt

# Controller and model logic bench
logic: setup
	signoff sim signoff/pll.toml logic

# Controller through the stock OpenROAD flow, timed at the slow and fast corners
flow: setup
	signoff sim signoff/pll.toml flow

# Plain decks of the vco and pump benches, generated from the benches' own deck code
decks: setup
	$(PYTHON) tools/write_decks.py

# Everything CI runs
# The two configurations run one after the other, so that each has every core and no more
# simulations run than the machine has cores
test: unit layout
	mkdir -p build
	@date +%s > build/test_start
	$(PYTHON) tools/timed.py --record build/signoff/pump.usage.json signoff run signoff/pump.toml; pump=$$?; \
	$(PYTHON) tools/timed.py --record build/signoff/pll.usage.json signoff run signoff/pll.toml; pll=$$?; \
	$(MAKE) --no-print-directory pending times; \
	echo "signoff/pump.toml exit $$pump, signoff/pll.toml exit $$pll"; \
	[ $$pump -eq 0 ] && [ $$pll -eq 0 ]

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

times: setup
	@$(PYTHON) tools/bench_times.py build/signoff/pump build/signoff/pll \
		$$([ -f build/test_start ] && echo --wall $$(( $$(date +%s) - $$(cat build/test_start) )))

# PNGs in doc/plots from the last whole run
RUNS := build/signoff/pll/spec
plots: setup
	$(PYTHON) tools/plot_tuning.py $(RUNS)/vco/tt_temp_-40/tuning.csv doc/plots/tuning_tt.png "Tuning curves at tt, -40 C, kv = 10 (schematic, vco bench)"
	$(PYTHON) tools/plot_tuning.py $(RUNS)/vco/ss_hot_temp_125/tuning.csv doc/plots/tuning_ss_hot.png "Tuning curves at ss_hot, 125 C, kv = 10 (schematic, vco bench)"
	$(PYTHON) tools/plot_tuning.py $(RUNS)/vco/ff_cold_temp_-40/tuning.csv doc/plots/tuning_ff_cold.png "Tuning curves at ff_cold, -40 C, kv = 10 (schematic, vco bench)"
	$(PYTHON) tools/plot_lock.py $(RUNS)/loop/tt/lock.csv doc/plots/lock_tt.png "Settling run from a 1.25 ns lag, N = 16, tt, oscillator and divider stand-in (loop bench)"
	$(PYTHON) tools/plot_noise.py $(RUNS)/noise/tt/phase_noise.csv --corner tt --out doc/plots/phase_noise.png

# Pump layout from the Magic script, and its picture
PYTHON_EXE ?= /opt/eda/bin/python3
layout:
	rm -f build/layout/pump.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pump.tcl < /dev/null
	test -s build/layout/pump.gds

layout-plot:
	$(PYTHON_EXE) tools/plot_layout.py build/layout/pump.gds doc/plots/pump_layout.png

# Runs outside CI, recorded in doc/crossings.rst: the loop from a 1.25 ns lead at tt, and each
# block's shortest bench at the crossings of process, supply, temperature and passives
EXTRA := benches/extra.toml
CROSSING_BENCHES := vco pump divider gate
lead-step: setup layout
	signoff sim $(EXTRA) loop_lead --corner tt --out build/signoff/lead_step

crossings: setup layout
	signoff sim $(EXTRA) $(CROSSING_BENCHES) --corner ss_cold --at temp=-40 --samples 0 --out build/signoff/crossing_ss_cold
	signoff sim $(EXTRA) $(CROSSING_BENCHES) --corner ff_hot_low --at temp=125 --samples 0 --out build/signoff/crossing_ff_hot_low
	signoff sim $(EXTRA) $(CROSSING_BENCHES) --corner ff_passives_high --at temp=-40 --samples 0 --out build/signoff/crossing_ff_passives_high
	signoff sim $(EXTRA) $(CROSSING_BENCHES) --corner ss_passives_low --at temp=125 --samples 0 --out build/signoff/crossing_ss_passives_low

clean:
	rm -rf build
