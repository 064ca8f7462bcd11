PYTHON ?= python3
CONFIG := signoff/ramrail.toml
VENV := build/venv

.PHONY: all rtl trim test signoff tables divider plots crossings clean

all: trim

rtl: build/rtl/ramrail_trim.vvp

build/rtl/ramrail_trim.vvp: rtl/ramrail_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# MAIN JOB
trim: rtl
	signoff sim $(CONFIG) trim --corner tt --samples 0

# TESTS
$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet pytest pytest-xdist matplotlib

# Each test runs one single-threaded ngspice, so the tests are spread over the cores.
test: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q -n auto tests

# SIGN-OFF
signoff: rtl
	signoff run $(CONFIG)

# GENERATED SOURCES
tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

loop:
	$(PYTHON) sizing/loop_design.py

divider:
	$(PYTHON) cells/ramrail_divider.py

TRIMRANGE := build/signoff/ramrail.sim.trimrange/spec/trimrange
plots: $(VENV)/bin/pytest
	signoff sim $(CONFIG) trimrange
	$(VENV)/bin/python doc/plots/plot_trimrange.py tt=$(TRIMRANGE)/tt/run.log slow=$(TRIMRANGE)/slow/run.log fast=$(TRIMRANGE)/fast/run.log

# CROSSINGS
# Outside CI: each block's shortest bench once at the crossings of the corners.
CROSSING_BENCHES := bias ota buffer_loop comparator divider_lag droop stability startup
crossings:
	signoff sim -j 2 --out build/crossings signoff/crossings.toml $(CROSSING_BENCHES)

clean:
	rm -rf build
