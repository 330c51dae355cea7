PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/Makefile.inc
include sizing/Makefile.inc

.PHONY: all check demo signoff pending clean python-packages dmd layout layout-rules monte_carlo crossing_runs datasheet flow model_records

all: rtl

# PYTHON PACKAGES
# Installed into the python3 found first on PATH, the one that signoff's post scripts run.
python-packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# LAYOUT
# The drawn core is built from the cell netlists. Magic's extraction of it (signoff extract) is read
# by the own rule checks, and layout/reduce.py drops its shorted dummies for the netlist that the ring
# benches simulate.
layout: build/ring_core.gds build/ring_core_reduced.spice

build/ring_core.gds: layout/ring_core.py layout/netlist.py cells/ipi_inverter.spice cells/cross_latch.spice
	$(LAYOUT_PYTHON) layout/ring_core.py $@

build/extracted/ring_core.spice: build/ring_core.gds cells/ring_core.spice signoff/ring_core.toml
	$(SIGNOFF) extract signoff/ring_core.toml ring_core

build/ring_core_reduced.spice: build/extracted/ring_core.spice layout/reduce.py
	$(PYTHON) layout/reduce.py $< $@

layout-rules: layout
	$(PYTHON) layout/rules.py --gds build/ring_core.gds --netlist build/extracted/ring_core.spice

# STOCK FLOW
# The self-test logic through the kit's stock OpenROAD flow into build/flow, timed at its slow and fast
# Liberty corners. flow is phony because flow/ is also the folder of its configuration.
FLOW_SOURCES := $(wildcard flow/*) rtl/edequa_selftest.sv benches/flow.py
flow: build/flow/flow_summary.txt

build/flow/flow_summary.txt: $(FLOW_SOURCES)
	$(PYTHON) -m benches.flow

# TESTS
check: rtl python-packages layout-rules
	$(PYTHON) -m pytest -q tests

# RING AT TYPICAL
# The quadrature bench runs the whole IP at tt and leaves its phases in the run folder.
demo: python-packages layout
	rm -rf build/demo
	$(SIGNOFF) sim signoff/edequa.toml quadrature --corner tt --samples 0 --out build/demo
	$(PYTHON) benches/plot_phases.py build/demo doc/phases_tt.png

# DESIGN MARGIN DIAGRAM
# Runs outside CI: 336 SNM-stage runs and 18 guard-bench runs, about three CPU hours.
dmd: python-packages
	$(PYTHON) -m benches.dmd

# SIGN-OFF
signoff: rtl python-packages layout
	@for config in $(RUNS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

# MONTE CARLO
# Outside CI. A missed row still leaves its samples, so the summary runs after any exit
# of signoff sim and fails by itself where a sample printed no figure.
MC_SAMPLES ?= 200
MC_CORES ?= 8
MC_BENCHES ?= quadrature snm
MC_DOC ?= doc/monte_carlo.md
monte_carlo: python-packages layout
	rm -rf build/monte_carlo && mkdir -p build
	-$(SIGNOFF) sim signoff/edequa.toml $(MC_BENCHES) --corner ss_cold,ss_hot --samples $(MC_SAMPLES) \
		-j $(MC_CORES) --out build/monte_carlo > build/monte_carlo.log 2>&1
	$(PYTHON) -m measure.monte_carlo build/monte_carlo $(MC_DOC) doc/quadrature_mc.png --benches $(MC_BENCHES) \
		--command "make monte_carlo MC_SAMPLES=$(MC_SAMPLES) MC_BENCHES='$(MC_BENCHES)' MC_DOC=$(MC_DOC)"

# CROSSING RUNS
# Outside CI. The shortest bench of each block once at every crossing corner of benches/crossings.toml.
CROSSINGS ?= ss_cold_1v32,ff_hot_0v9,ss_cold_fast_passives,ff_hot_slow_passives
CROSSING_BENCHES ?= phase_buffer snm quadrature trim
CROSSING_CORES ?= 2
crossing_runs: python-packages
	rm -rf build/crossing_runs && mkdir -p build
	-$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		-j $(CROSSING_CORES) --out build/crossing_runs > build/crossing_runs.log 2>&1
	grep -E "^[a-z_]+ [a-z0-9_]+:|^row " build/crossing_runs.log

# DATASHEET CURVES
# Outside CI, about 1,700 CPU s. The trim sweep at every corner, start-up from every preset and the
# phases at ss_cold, and the stage noise for the jitter estimate at tt (code 5) and ss_cold (code 15).
DATASHEET_CORES ?= 2
datasheet: python-packages layout
	rm -rf build/datasheet && mkdir -p build/datasheet
	$(SIGNOFF) sim signoff/edequa.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(DATASHEET_CORES) \
		--out build/datasheet/trim
	$(SIGNOFF) sim signoff/edequa.toml startup --corner ss_cold --samples 0 --at noise_scale=0,1 --at pullup_weak=0 --at vdd=0.9 \
		--out build/datasheet/startup
	$(SIGNOFF) sim signoff/edequa.toml quadrature --corner ss_cold --samples 0 --out build/datasheet/quadrature
	$(SIGNOFF) sim signoff/edequa.toml jitter --corner tt --at code=5 --out build/datasheet/jitter_tt
	$(SIGNOFF) sim signoff/edequa.toml jitter --corner ss_cold --at code=15 --out build/datasheet/jitter_ss_cold
	$(PYTHON) -m benches.datasheet build/datasheet doc
	$(PYTHON) benches/plot_phases.py build/datasheet/quadrature doc/phases_ss_cold.png ss_cold

# MODEL RECORDS
# Outside CI. The model bench's stage sweep at every corner, without the ring run; its tables
# become model/tables/, which model/edequa_model.py reads, and model/records.md. The sweep prints
# no freq_error_pct, so signoff sim exits non-zero on the model row, and model.records fails by
# itself where a corner left no table.
# MODEL_SAMPLES mismatch samples of the stage at the slow corners then give the quadrature error.
MODEL_CORES ?= 3
MODEL_SAMPLES ?= 0
model_records: python-packages layout
	rm -rf build/model_records build/model_samples && mkdir -p build
	-$(SIGNOFF) sim signoff/edequa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at ring_run=0 \
		--at stage_sweep=1 -j $(MODEL_CORES) --out build/model_records > build/model_records.log 2>&1
	$(PYTHON) -m model.records --sweep build/model_records
	if [ $(MODEL_SAMPLES) -gt 0 ]; then \
		$(SIGNOFF) sim signoff/edequa.toml model --corner ss_cold,ss_hot --at ring_run=0 --samples $(MODEL_SAMPLES) \
			-j $(MODEL_CORES) --out build/model_samples > build/model_samples.log 2>&1; \
		$(PYTHON) -m model.records --sweep build/model_records --samples build/model_samples; fi

pending:
	@cat signoff/pending

clean:
	rm -rf build
