# Gimlet-Flash: a 4-bit 250 MS/s flash ADC hard macro on IHP SG13G2.
#   make          build the back end, convert the 200-cycle ramp at typical (signoff sim ... ramp --corner tt)
#                 and plot code against input (build/ramp_tt.png, a work plot; the datasheet's are made by make plots)
#   make test     the measurement and back-end tests (pytest)
#   make tables   the gm/ID and latch-delay sizing tables (sizing/tables, generated)
#   make backend  the Verilated back end for ngspice d_cosim (build/rtl/gf_backend_cosim.so)
#   make layout   the drawn slice build/layout/gf_slice.gds, its plot and its simulated netlist (layout/layout.mk)
#   make flow     the back end through the stock OpenROAD flow, its slow/fast STA and typical power (flow/flow.mk)
#   make signoff  the whole sign-off run (signoff run signoff/gimlet_flash.toml)
#   make results COMMIT=abc1234 [RUN=...]   the README's and the datasheet's results tables from the run's spec/values.csv
#   make plots COMMIT=abc1234 [RUN=...]     the datasheet's plots (docs/plot_*.png) from one run (docs/plots.mk)
PYTHON ?= python3
.DEFAULT_GOAL := all
CONFIG := signoff/gimlet_flash.toml
RAMP_DIR := build/signoff/gimlet_flash.sim.ramp/spec/ramp/tt

include rtl/build.mk
include layout/layout.mk
include flow/flow.mk
include docs/plots.mk

.PHONY: all ramp test tables signoff results
all: build/ramp_tt.png

$(RAMP_DIR)/ramp.txt: backend layout
	signoff sim $(CONFIG) ramp --corner tt | tee build/ramp_tt.log
	@test -f $@ || { echo "ramp: no $@" >&2; exit 1; }

build/ramp_tt.png: $(RAMP_DIR)/ramp.txt benches/plot_ramp.py
	$(PYTHON) benches/plot_ramp.py $(RAMP_DIR) 1.2 $@

test: backend
	$(PYTHON) -m pytest -q

tables:
	$(MAKE) -C sizing tables

signoff: backend layout flow
	signoff run $(CONFIG)

results:
	$(PYTHON) docs/results_table.py $(COMMIT)
