# ratnotch: builds, benches and sweeps. Every target works from a fresh clone.
SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PDK := ihp-sg13g2
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= typ

COSIM := build/rtl/cal_sar_cosim.so

.PHONY: setup rtl test top rf bias iip3 signoff reject44 codesweep plots clean

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# vlnggen names the library after the first .v file, so the sources go in as one
rtl: $(COSIM)

$(COSIM): rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	rm -rf build/rtl && mkdir -p build/rtl
	cat $^ > build/rtl/cal_sar_cosim.v
	cd build/rtl && ngspice vlnggen cal_sar_cosim.v > vlnggen.log 2>&1
	test -f $@ || { tail -20 build/rtl/vlnggen.log; exit 1; }

test: setup rtl
	$(PYTHON) -m pytest -q tests

top: setup rtl
	$(PYTHON) benches/top.py --corner $(CORNER)

rf: setup rtl
	$(PYTHON) benches/rf.py --corner $(CORNER)

iip3: setup rtl
	$(PYTHON) benches/iip3.py --corner $(CORNER)

bias:
	$(PYTHON_BASE) scripts/run_block.py benches/bias.sp --corner $(CORNER)

signoff: setup rtl
	signoff run signoff/ratnotch.toml

# transient rejection at -44 dBm tones, against the -50 dBm of the top bench
reject44: setup rtl
	$(PYTHON) benches/top.py --corner $(CORNER) --dbm -44 | tee doc/runs/reject44_$(CORNER).txt

# per-code small-signal sweep: deepest notch, threshold, window
codesweep: setup rtl
	$(PYTHON) benches/codesweep.py --corner $(CORNER) | tee doc/runs/codesweep_$(CORNER).txt

clean:
	rm -rf build

# datasheet plots from the typical rf and top runs
plots:
	$(PYTHON) doc/plots/make_plots.py
