# ditvlna build

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/ditvlna.toml
TOOLS := ngspice verilator signoff iverilog patch openvaf openroad yosys klayout
PYTHON_MODULES := numpy skrf scipy pytest
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all setup check-env main test pytest signoff device mismatch crossings layout layout-plot model model-runs linearity spectrum flow flow-plot clean

all: check-env rtl layout model

include mk/rtl.mk

# Install the Python packages that the benches and tests import
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# Stop early on a missing kit, tool or package
check-env:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || { echo "error: no ihp-sg13g2 models under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "error: FLOW_HOME does not point at the OpenROAD flow"; exit 1; }
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done
	@for module in $(PYTHON_MODULES); do $(PYTHON) -c "import $$module" 2>/dev/null || { echo "error: Python module $$module is missing (run make setup)"; exit 1; }; done
	@$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { echo "error: $(LAYOUT_PYTHON) has no klayout module (set PYTHON_EXE)"; exit 1; }

# Whole circuit at the typical corner
main: setup all
	signoff sim $(CONFIG) top --corner tt --samples 0

# Unit tests, then sign-off of every configuration
test: setup all pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

device: all
	signoff sim $(CONFIG) device --corner tt

# Trim spread over 100 fixed-seed mismatch samples of top at tt, outside CI (about half an hour on 8 cores)
MISMATCH_CONFIG := signoff/extra/mismatch.toml
MISMATCH_OUT := build/runs/mismatch
MISMATCH_JOBS ?= $(shell nproc)

# The statistics are printed even when a sample misses its row, and the target still fails then.
mismatch: setup all
	@status=0; signoff sim $(MISMATCH_CONFIG) top --corner tt --samples 100 --out $(MISMATCH_OUT) -j $(MISMATCH_JOBS) || status=1; \
	  $(PYTHON) benches/mismatch_stats.py $(MISMATCH_OUT)/spec/values.csv --samples 100 || status=1; \
	  exit $$status

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSINGS_CONFIG := signoff/extra/crossings.toml
CROSSINGS_CORNERS := ff_hot_low,ss_fastpass_cold,ss_fastpass_hot,ff_slowpass_cold,ff_slowpass_hot,ss_fasthbt_cold,ss_fasthbt_hot,ff_slowhbt_cold,ff_slowhbt_hot
CROSSINGS_OUT := build/runs/crossings
CROSSINGS_JOBS ?= $(shell nproc)

crossings: setup all
	signoff sim $(CROSSINGS_CONFIG) sparam noise dac comparator top --corner $(CROSSINGS_CORNERS) --samples 0 --out $(CROSSINGS_OUT) -j $(CROSSINGS_JOBS)

# Behavioural model for ngspice
MODEL_OSDI := build/model/ditvlna.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ditvlna.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Model records at the four corners, outside CI
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold
MODEL_RUNS := build/runs/linearity
MODEL_JOBS ?= 4

model-runs: setup all
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --out $(MODEL_RUNS) -j $(MODEL_JOBS)

linearity: model-runs
	$(PYTHON) model/linearity.py $(MODEL_RUNS) $(MODEL_CORNERS)

spectrum: model-runs
	$(PYTHON) model/spectrum.py $(MODEL_RUNS) $(MODEL_CORNERS) build/runs/spectrum

# Drawn core

# The current density, emitter wiring and wide metal space checks run on every call, so an old
# GDS cannot pass unchecked. The last stands in where the kit's DRC deck misses two wide lines too close.
layout: build/layout/core.gds
	$(LAYOUT_PYTHON) layout/current_density.py build/layout/core.gds
	$(LAYOUT_PYTHON) layout/emitter_paths.py build/layout/core.gds
	$(LAYOUT_PYTHON) layout/wide_space.py build/layout/core.gds

# The kit's PCell library writes its preprocessed modules to the temporary folder under fixed
# names, so each build gets its own folder to avoid a race between builds that run side by side.
build/layout/core.gds: $(wildcard layout/*.py)
	mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) $(LAYOUT_PYTHON) layout/core.py $@

layout-plot: build/layout/core.gds
	$(LAYOUT_PYTHON) doc/layout_plot.py build/layout/core.gds core doc/img/core_layout.png

# Trim logic through the stock OpenROAD flow, outside signoff
FLOW_WORK := build/flow

flow: check-env
	bash flow/run.sh $(FLOW_WORK)

flow-plot:
	$(LAYOUT_PYTHON) doc/layout_plot.py $(FLOW_WORK)/results/ihp-sg13g2/trim_sar/base/6_final.gds trim_sar doc/img/trim_sar_layout.png --width 600

clean:
	rm -rf build
