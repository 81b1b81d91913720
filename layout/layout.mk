# layout/layout.mk: draws the comparator slice gf_slice (included by the top Makefile; or alone from the
# project's root: `make -f layout/layout.mk layout`).
#   build/layout/gf_pcells.gds   the kit's PCells at the sizes of ip/*.spice (KLayout, layout/pcells.py)
#   build/layout/gf_slice.gds    the slice (gdstk, layout/gf_slice.py), checked by signoff/gf_slice.toml
#   build/layout/gf_slice.png    its plot; docs/gf_slice_layout.png is the committed copy (same script)
# Needs klayout, the IHP kit under PDK_ROOT and a Python with gdstk and matplotlib (requirements.txt).

LAYOUT_KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_PYTHON ?= $(shell python3 -c 'import gdstk, matplotlib' 2>/dev/null && echo python3 || echo build/venv/bin/python)
LAYOUT_SPICE := ip/gf_preamp.spice ip/gf_latch.spice ip/gf_sr.spice ip/gf_tap.spice

.PHONY: layout
layout: build/layout/gf_slice.gds

build/layout/gf_pcells.gds: layout/pcells.py layout/netlist.py ip/gf_preamp.spice ip/gf_tap.spice
	@mkdir -p build/layout
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT_PATH) klayout -zz -r layout/pcells.py
	@test -f $@ || { echo "layout: klayout made no $@" >&2; exit 1; }

build/layout/gf_slice.gds: layout/gf_slice.py layout/gfl.py layout/netlist.py build/layout/gf_pcells.gds $(LAYOUT_SPICE)
	$(LAYOUT_PYTHON) layout/gf_slice.py
