# flow/flow.mk: gf_backend from RTL to a routed layout through the kit's stock ORFS flow, then the sign-off STA at
# the slow and fast library corners and the power report at typical. Included by the top Makefile
# (`include flow/flow.mk`); `make flow` from the project's root.
#
#   build/flow/                      ORFS work folder (WORK_HOME): logs/ objects/ reports/ results/ ihp-sg13g2/...
#   build/flow/reports/sta_slow.txt  worst setup, hold, recovery/removal and PD-bound slack, clock latency: slow
#   build/flow/reports/sta_fast.txt  the same at the fast corner (benches/flow.py reads both)
#   build/flow/reports/power_typ.txt backend_power_mw at typical, 250 MHz (measure/conversions.py adds it)
#   build/flow/power/                the power step's SDF, gate-level run and VCD, and its power reports
#   build/flow/flow.log              the flow's output; the wall time is its last line
#
# The flow starts from an empty work folder whenever the RTL, the SDC or a flow file is newer than its routed
# layout (a few minutes for this block), so no stale stage survives a change. NUM_CORES defaults to 2.

GF_FLOW_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
GF_FLOW_WORK  := $(GF_FLOW_ROOT)/build/flow
GF_FLOW_RES   := $(GF_FLOW_WORK)/results/ihp-sg13g2/gf_backend/base
GF_FLOW_REP   := $(GF_FLOW_WORK)/reports
GF_FLOW_SRC   := $(GF_FLOW_ROOT)/rtl/gf_backend.sv $(GF_FLOW_ROOT)/flow/config.mk \
                 $(GF_FLOW_ROOT)/flow/gf_backend.sdc $(GF_FLOW_ROOT)/flow/make_tracks.tcl \
                 $(GF_FLOW_ROOT)/flow/fastroute.tcl
GF_FLOW_ODB   := $(GF_FLOW_RES)/6_final.odb
GF_FLOW_SPEF  := $(GF_FLOW_RES)/6_final.spef
FLOW_HOME     ?= /opt/orfs/flow
NUM_CORES     ?= 2
OPENROAD      ?= openroad

.PHONY: flow flow-clean

flow: $(GF_FLOW_REP)/sta_slow.txt $(GF_FLOW_REP)/sta_fast.txt $(GF_FLOW_REP)/power_typ.txt

# The stock flow, from an empty work folder. TMPDIR short (Yosys's abc hangs on a long one).
$(GF_FLOW_ODB) $(GF_FLOW_SPEF) &: $(GF_FLOW_SRC) $(GF_FLOW_ROOT)/flow/flow.mk
	rm -rf $(GF_FLOW_WORK)
	mkdir -p $(GF_FLOW_WORK)
	cd $(GF_FLOW_WORK) && start=$$(date +%s) && \
	  { TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	      DESIGN_CONFIG=$(GF_FLOW_ROOT)/flow/config.mk WORK_HOME=$(GF_FLOW_WORK) \
	      NUM_CORES=$(NUM_CORES) finish > flow.log 2>&1 || \
	    { tail -40 flow.log >&2; echo "flow: the ORFS flow failed (build/flow/flow.log)" >&2; exit 1; }; } && \
	  echo "flow wall time: $$(( $$(date +%s) - start )) s" | tee -a flow.log
	@test -f $(GF_FLOW_ODB) -a -f $(GF_FLOW_SPEF) || { echo "flow: no 6_final.odb or 6_final.spef" >&2; exit 1; }

# Sign-off STA, one openroad session for each library corner (as sign-off reads a layout: one corner loaded).
$(GF_FLOW_REP)/sta_%.txt: $(GF_FLOW_ODB) $(GF_FLOW_ROOT)/flow/sta_corner.tcl $(GF_FLOW_ROOT)/flow/gf_backend.sdc
	mkdir -p $(GF_FLOW_REP)
	rm -f $@
	cd $(GF_FLOW_WORK) && GF_ROOT=$(GF_FLOW_ROOT) GF_CORNER=$* GF_OUT=$@.tmp \
	  $(OPENROAD) -no_init -no_splash -threads $(NUM_CORES) -exit $(GF_FLOW_ROOT)/flow/sta_corner.tcl \
	  > $(GF_FLOW_REP)/sta_$*.log 2>&1 || { tail -20 $(GF_FLOW_REP)/sta_$*.log >&2; exit 1; }
	@grep -q '^setup_slack_ns = ' $@.tmp || { echo "flow: STA at $* wrote no setup slack" >&2; exit 1; }
	mv $@.tmp $@

# Power at typical, 250 MHz, on the routed netlist and its extracted parasitics.
# The activity comes from a gate-level run of the routed netlist in Icarus (flow/power_tb.sv).
$(GF_FLOW_REP)/power_typ.txt: $(GF_FLOW_ODB) $(GF_FLOW_SPEF) $(GF_FLOW_ROOT)/flow/power_typ.tcl \
                              $(GF_FLOW_ROOT)/flow/power_tb.sv $(GF_FLOW_ROOT)/flow/gf_backend.sdc
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "flow: power needs iverilog and vvp" >&2; exit 1; }
	mkdir -p $(GF_FLOW_REP)
	rm -f $@
	cd $(GF_FLOW_WORK) && GF_ROOT=$(GF_FLOW_ROOT) GF_OUT=$@.tmp \
	  $(OPENROAD) -no_init -no_splash -threads $(NUM_CORES) -exit $(GF_FLOW_ROOT)/flow/power_typ.tcl \
	  > $(GF_FLOW_REP)/power_typ.log 2>&1 || { tail -20 $(GF_FLOW_REP)/power_typ.log >&2; exit 1; }
	@grep -qE '^backend_power_mw = [0-9.eE+-]+$$' $@.tmp || { echo "flow: power report has no backend_power_mw" >&2; exit 1; }
	mv $@.tmp $@

flow-clean:
	rm -rf $(GF_FLOW_WORK)
