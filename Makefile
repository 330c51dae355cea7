PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/Makefile.inc
include sizing/Makefile.inc

.PHONY: all check demo signoff pending clean python-packages dmd

all: rtl

# PYTHON PACKAGES
# Installed into the python3 found first on PATH, the one that signoff's post scripts run.
python-packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# TESTS
check: rtl python-packages
	$(PYTHON) -m pytest -q tests

# RING AT TYPICAL
# The quadrature bench runs the whole IP at tt and leaves its phases in the run folder.
demo: python-packages
	rm -rf build/demo
	$(SIGNOFF) sim signoff/edequa.toml quadrature --corner tt --samples 0 --out build/demo
	$(PYTHON) benches/plot_phases.py build/demo doc/phases_tt.png

# DESIGN MARGIN DIAGRAM
# Runs outside CI: 336 SNM-stage runs and 18 guard-bench runs, about three CPU hours.
dmd: python-packages
	$(PYTHON) -m benches.dmd

# SIGN-OFF
signoff: rtl python-packages
	@for config in $(RUNS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@cat signoff/pending

clean:
	rm -rf build
