PYTHON ?= python3
CONFIG := signoff/ramrail.toml
VENV := build/venv

.PHONY: all rtl trim test signoff tables divider plots crossings clean layout rules layout-plots extracted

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
	$(VENV)/bin/pip install --no-cache-dir --quiet pytest pytest-xdist matplotlib gdstk

# Each test runs one single-threaded ngspice, so the tests are spread over the cores.
test: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q -n auto tests

# LAYOUT
# Each script places the kit's PCells, which KLayout draws, and wires them with gdstk.
LAYOUTS := build/gds/ramrail_ota.gds build/gds/ramrail_buffer.gds
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py cells/%.sp layout/kit.py layout/pcells.py $(VENV)/bin/pytest
	$(VENV)/bin/python layout/$*.py

# The benches simulate Magic's extraction with each device's fingers joined again.
EXTRACTED := build/extracted/ramrail_ota_merged.spice build/extracted/ramrail_buffer_merged.spice
extracted: $(EXTRACTED)

build/extracted/%_merged.spice: build/gds/%.gds cells/%.sp layout/merge_units.py
	signoff extract layout/extract.toml $*
	python3 layout/merge_units.py build/extracted/$*.spice $@

# LAYOUT CHECKS
rules: layout $(VENV)/bin/pytest
	$(VENV)/bin/python layout/rules.py build/gds/ramrail_ota.gds build/gds/ramrail_buffer.gds

layout-plots: layout $(VENV)/bin/pytest
	$(VENV)/bin/python doc/plots/plot_layout.py build/gds/ramrail_ota.gds doc/plots/ramrail_ota_layout.png
	$(VENV)/bin/python doc/plots/plot_layout.py build/gds/ramrail_buffer.gds doc/plots/ramrail_buffer_layout.png

# SIGN-OFF
signoff: rtl extracted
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
plots: layout-plots $(VENV)/bin/pytest
	signoff sim $(CONFIG) trimrange
	$(VENV)/bin/python doc/plots/plot_trimrange.py tt=$(TRIMRANGE)/tt/run.log slow=$(TRIMRANGE)/slow/run.log fast=$(TRIMRANGE)/fast/run.log

# CROSSINGS
# Outside CI: each block's shortest bench once at the crossings of the corners.
CROSSING_BENCHES := bias ota buffer_loop comparator divider_lag droop stability startup
crossings:
	signoff sim -j 2 --out build/crossings signoff/crossings.toml $(CROSSING_BENCHES)

clean:
	rm -rf build
