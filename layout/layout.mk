# layout/layout.mk: draws the comparator slice gf_slice (included by the top Makefile; or alone from the
# project's root: `make -f layout/layout.mk layout`).
#   build/layout/gf_pcells.gds   the kit's PCells at the sizes of ip/*.spice (KLayout, layout/pcells.py)
#   build/layout/gf_slice.gds    the slice (gdstk, layout/gf_slice.py), checked by signoff/gf_slice.toml
#   build/layout/gf_slice.png    its plot; docs/gf_slice_layout.png is the committed copy (same script)
#   build/layout/gf_slice_pex.spice  the slice's netlist that both configurations simulate (their `extracted` key):
#                                Magic's extraction (`signoff extract`, rule below) without its shorted dummies, those
#                                between two nets kept as capacitors (layout/pex_trim.py, which runs ngspice on the
#                                kit); the sign-off matches it to the schematic again
# Needs klayout, ngspice, signoff, the IHP kit under PDK_ROOT and a Python with gdstk and matplotlib (requirements.txt).

LAYOUT_KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_PYTHON ?= $(shell python3 -c 'import gdstk, matplotlib' 2>/dev/null && echo python3 || echo build/venv/bin/python)
LAYOUT_SPICE := ip/gf_preamp.spice ip/gf_latch.spice ip/gf_sr.spice ip/gf_tap.spice

.PHONY: layout
layout: build/layout/gf_slice.gds build/layout/gf_slice_pex.spice build/layout/gf_bias.gds

build/layout/gf_pcells.gds: layout/pcells.py layout/netlist.py ip/gf_preamp.spice ip/gf_tap.spice
	@mkdir -p build/layout
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT_PATH) klayout -zz -r layout/pcells.py
	@test -f $@ || { echo "layout: klayout made no $@" >&2; exit 1; }

build/layout/gf_slice.gds: layout/gf_slice.py layout/gfl.py layout/netlist.py build/layout/gf_pcells.gds $(LAYOUT_SPICE)
	$(LAYOUT_PYTHON) layout/gf_slice.py

# Magic's own extraction comes from a copy of signoff/gf_slice.toml without its `extracted` key (with the key, signoff
# extract writes the project's netlist, this one), into a folder of its own, emptied first. Any failure stops make
# and leaves no netlist: a layout that does not match its schematic among them (signoff extract writes nothing then).
# The planted layout fault quad_dummy_via_missing builds the GDS alone (its build is `make build/layout/gf_slice.gds`),
# so that the sign-off's lvs check, not this rule, judges the faulty layout.
build/layout/gf_slice_pex.spice: build/layout/gf_slice.gds layout/pex_trim.py signoff/gf_slice.toml ip/gf_slice.spice $(LAYOUT_SPICE)
	grep -v '^extracted = ' signoff/gf_slice.toml > build/layout/gf_slice_magic.toml
	rm -rf build/layout/magic $@
	signoff extract build/layout/gf_slice_magic.toml gf_slice --out build/signoff/gf_slice_magic \
	    --to build/layout/magic > build/layout/gf_slice_magic.log 2>&1 || \
	    { cat build/layout/gf_slice_magic.log; echo "pex: signoff extract failed: no $@" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/pex_trim.py build/layout/magic/gf_slice.spice $@

# ---- gf_bias, the drawn bias block (checked by signoff/gf_bias.toml) ----
#   build/layout/gf_bias.gds   the bias block (gdstk, layout/gf_bias.py, on the slice's router in layout/gf_slice.py)
#   build/layout/gf_bias.png   its plot
# The planted layout fault of signoff/gf_bias.toml builds this GDS alone (`make build/layout/gf_bias.gds`).
build/layout/gf_pcells.gds: ip/gf_bias.spice

build/layout/gf_bias.gds: layout/gf_bias.py layout/gf_slice.py layout/gfl.py layout/netlist.py build/layout/gf_pcells.gds ip/gf_bias.spice
	$(LAYOUT_PYTHON) layout/gf_bias.py
