# rtl/build.mk: builds the Verilated back end for ngspice d_cosim.
# Included by the top Makefile (`include rtl/build.mk`), or run alone from the project
# root: `make -f rtl/build.mk backend`. Output: build/rtl/gf_backend_cosim.so
#
# The library is built by ngspice's own script vlnggen (Verilator, then g++ --shared).
# vlnggen names its output after the first argument ending in ".v", so the wrapper is
# linked in as gf_backend_cosim.v and Verilator is told that every file is
# SystemVerilog (-sv). vlnggen exits 0 even when a step fails, so the rule deletes the
# old library first and checks that a new one appeared. No -march=native anywhere.

GF_RTL_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BACKEND_DIR   := $(GF_RTL_ROOT)/build/rtl
BACKEND_SO    := $(BACKEND_DIR)/gf_backend_cosim.so
BACKEND_SRC   := $(GF_RTL_ROOT)/rtl/gf_backend.sv $(GF_RTL_ROOT)/rtl/gf_backend_cosim.sv
NGSPICE       ?= ngspice
BACKEND_JOBS  ?= 2

.PHONY: backend backend-clean

backend: $(BACKEND_SO)

$(BACKEND_SO): $(BACKEND_SRC) $(GF_RTL_ROOT)/rtl/build.mk
	rm -rf $(BACKEND_DIR)/gf_backend_cosim_obj_dir $(BACKEND_SO)
	mkdir -p $(BACKEND_DIR)
	ln -sf $(GF_RTL_ROOT)/rtl/gf_backend_cosim.sv $(BACKEND_DIR)/gf_backend_cosim.v
	cd $(BACKEND_DIR) && $(NGSPICE) vlnggen -- -sv --build-jobs $(BACKEND_JOBS) \
	    -Wno-fatal --top-module gf_backend_cosim \
	    $(GF_RTL_ROOT)/rtl/gf_backend.sv gf_backend_cosim.v </dev/null
	@test -f $(BACKEND_SO) || { echo "backend: vlnggen made no $(BACKEND_SO)" >&2; exit 1; }

backend-clean:
	rm -rf $(BACKEND_DIR)
