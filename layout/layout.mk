# layout/layout.mk: draws the comparator slice gf_slice (included by the top Makefile; or alone from the
# project's root: `make -f layout/layout.mk layout`).
#   build/layout/gf_pcells.gds   the kit's PCells at the sizes of ip/*.spice (KLayout, layout/pcells.py)
#   build/layout/gf_slice.gds    the slice (gdstk, layout/gf_slice.py), checked by signoff/gf_slice.toml
#   build/layout/gf_slice.png    its plot; docs/gf_slice_layout.png is the committed copy (same script)
#   build/layout/gf_slice_pex.spice  (make pex) the slice's netlist for the whole-converter benches: Magic's
#                                extraction (`signoff extract signoff/gf_slice.toml`, whose [[cell]] takes Magic's own)
#                                with its parallel fingers merged into m-instances (layout/pex_merge.py);
#                                signoff/gimlet_flash.toml simulates it (its `extracted` key), and matches it again
# Needs klayout, the IHP kit under PDK_ROOT and a Python with gdstk and matplotlib (requirements.txt).

LAYOUT_KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_PYTHON ?= $(shell python3 -c 'import gdstk, matplotlib' 2>/dev/null && echo python3 || echo build/venv/bin/python)
LAYOUT_SPICE := ip/gf_preamp.spice ip/gf_latch.spice ip/gf_sr.spice ip/gf_tap.spice

.PHONY: layout pex
layout: build/layout/gf_slice.gds
pex: build/layout/gf_slice_pex.spice

build/layout/gf_pcells.gds: layout/pcells.py layout/netlist.py ip/gf_preamp.spice ip/gf_tap.spice
	@mkdir -p build/layout
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT_PATH) klayout -zz -r layout/pcells.py
	@test -f $@ || { echo "layout: klayout made no $@" >&2; exit 1; }

build/layout/gf_slice.gds: layout/gf_slice.py layout/gfl.py layout/netlist.py build/layout/gf_pcells.gds $(LAYOUT_SPICE)
	$(LAYOUT_PYTHON) layout/gf_slice.py

build/layout/gf_slice_pex.spice: build/layout/gf_slice.gds layout/pex_merge.py signoff/gf_slice.toml $(LAYOUT_SPICE) ip/gf_slice.spice
	signoff extract signoff/gf_slice.toml gf_slice
	@head -1 build/extracted/gf_slice.spice | grep -q 'extracted by Magic' || \
	    { echo "pex: build/extracted/gf_slice.spice is not Magic's extraction" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/pex_merge.py build/extracted/gf_slice.spice $@
