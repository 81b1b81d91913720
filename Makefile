# Gimlet-Flash: a 4-bit 250 MS/s flash ADC hard macro on IHP SG13G2.
#   make          the main job: set-up (the venv from requirements.txt), the back end, the drawn slice, then the
#                 200-cycle ramp at typical (signoff sim ... ramp --corner tt) and its plot of code against input
#                 (build/ramp_tt.png, a work plot; the datasheet's are made by make plots)
#   make test     the measurement, model and back-end tests (pytest), with the same set-up
#   make venv     the Python venv build/venv from requirements.txt (made by every target that needs it)
#   make tools    checks that the tools and the kit this project needs are on the machine
#   make tables   the gm/ID and latch-delay sizing tables (sizing/tables, generated)
#   make backend  the Verilated back end for ngspice d_cosim (build/rtl/gf_backend_cosim.so)
#   make layout   the drawn slice build/layout/gf_slice.gds, its plot and its simulated netlist (layout/layout.mk)
#   make flow     the back end through the stock OpenROAD flow, its slow/fast STA and typical power (flow/flow.mk)
#   make signoff  the whole sign-off run (signoff run signoff/gimlet_flash.toml)
#   make results COMMIT=abc1234 [RUN=...]   the README's and the datasheet's results tables from the run's spec/values.csv
#   make plots COMMIT=abc1234 [RUN=...]     the datasheet's plots (docs/plot_*.png) from one run (docs/plots.mk)
.DEFAULT_GOAL := all
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/gimlet_flash.toml
RAMP_DIR := build/signoff/gimlet_flash.sim.ramp/spec/ramp/tt

# The venv's python comes first on PATH for every recipe and for the sign-off's benches (python3 -m measure ...),
# and the kit is IHP SG13G2 whatever the machine's default PDK is.
VENV := build/venv
VENV_STAMP := $(VENV)/.requirements
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK := ihp-sg13g2
LAYOUT_PYTHON := $(PYTHON)
PLOTS_PYTHON := $(PYTHON)

include rtl/build.mk
include layout/layout.mk
include flow/flow.mk
include docs/plots.mk

# Tools found on PATH (not installed by this project), and the kit under PDK_ROOT.
TOOLS := python3 ngspice verilator g++ klayout iverilog vvp signoff

.PHONY: all ramp test tables signoff results venv tools
all: build/ramp_tt.png

tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "make: the tool '$$t' is not on PATH (README, Use)" >&2; exit 1; }; done
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set: it must hold the IHP SG13G2 kit (ihp-sg13g2/)" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" || { echo "make: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT) (ihp-sg13g2/libs.tech/ngspice)" >&2; exit 1; }

venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt | tools
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# the layout's scripts and the plots run in the venv
build/layout/gf_pcells.gds build/layout/gf_slice.gds build/layout/gf_slice_pex.spice: $(VENV_STAMP)
$(BACKEND_SO): | tools

plots: $(VENV_STAMP)

# the ramp simulates the back end in d_cosim and the drawn slice's extraction
$(RAMP_DIR)/ramp.txt: $(VENV_STAMP) backend layout
	@mkdir -p build
	signoff sim $(CONFIG) ramp --corner tt | tee build/ramp_tt.log
	@test -f $@ || { echo "ramp: no $@" >&2; exit 1; }

build/ramp_tt.png: $(RAMP_DIR)/ramp.txt benches/plot_ramp.py
	$(PYTHON) benches/plot_ramp.py $(RAMP_DIR) 1.2 $@

test: $(VENV_STAMP) backend
	$(PYTHON) -m pytest -q

tables: $(VENV_STAMP)
	$(MAKE) -C sizing tables

signoff: $(VENV_STAMP) backend layout flow
	signoff run $(CONFIG)

results: $(VENV_STAMP)
	$(PYTHON) docs/results_table.py $(COMMIT)
