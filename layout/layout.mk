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
layout: build/layout/gf_slice.gds build/layout/gf_slice_pex.spice build/layout/gf_ladder_lo.gds build/layout/gf_ladder_hi.gds build/layout/gf_clkbuf.gds build/layout/gf_bias.gds docs/gf_leaves_layout.png build/layout/gf_core.gds build/layout/gf_core_pex.spice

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

# ---- the reference string's two ends (signoff/gf_ladder.toml checks them; signoff/gimlet_flash.toml simulates Magic's
# extraction of both, no netlist of the project's): gdstk scripts on the kit's rppd PCell, lined up with the drawn
# slice's tap column, pitch and bus, which they read from its GDS (layout/gfl.py, edge_frame).
#   build/layout/gf_ladder_lo.gds  VREFN, its PD switch and the 9 units up to tap 9 (layout/gf_ladder_lo.py)
#   build/layout/gf_ladder_hi.gds  the 8 units from tap 24 and the PD switch at VREFP (layout/gf_ladder_hi.py)
# The planted layout fault ladder_unit_head_open builds the GDS alone (`make build/layout/gf_ladder_lo.gds`).
build/layout/gf_pcells.gds: ip/gf_ladder_lo.spice ip/gf_ladder_hi.spice

build/layout/gf_ladder_lo.gds: layout/gf_ladder_lo.py layout/gfl.py layout/netlist.py build/layout/gf_pcells.gds build/layout/gf_slice.gds ip/gf_ladder_lo.spice
	$(LAYOUT_PYTHON) layout/gf_ladder_lo.py

build/layout/gf_ladder_hi.gds: layout/gf_ladder_hi.py layout/gfl.py layout/netlist.py build/layout/gf_pcells.gds build/layout/gf_slice.gds ip/gf_ladder_hi.spice
	$(LAYOUT_PYTHON) layout/gf_ladder_hi.py

# gf_clkbuf, the clock and power-down buffer (layout/gf_clkbuf.py, gdstk only; no kit PCells), checked by
# signoff/gf_clkbuf.toml; its plot is build/layout/gf_clkbuf.png. The benches that simulate it take Magic's extraction
# from the sign-off tool itself (no `extracted` key: the buffer has no shorted dummies to drop).
build/layout/gf_clkbuf.gds: layout/gf_clkbuf.py layout/gfl.py layout/netlist.py ip/gf_clkbuf.spice
	$(LAYOUT_PYTHON) layout/gf_clkbuf.py

# ---- gf_bias, the drawn bias block (checked by signoff/gf_bias.toml) ----
#   build/layout/gf_bias.gds   the bias block (gdstk, layout/gf_bias.py, on the slice's router in layout/gf_slice.py)
#   build/layout/gf_bias.png   its plot
# The planted layout fault of signoff/gf_bias.toml builds this GDS alone (`make build/layout/gf_bias.gds`).
build/layout/gf_pcells.gds: ip/gf_bias.spice

build/layout/gf_bias.gds: layout/gf_bias.py layout/gf_slice.py layout/gfl.py layout/netlist.py build/layout/gf_pcells.gds ip/gf_bias.spice
	$(LAYOUT_PYTHON) layout/gf_bias.py

# docs/gf_leaves_layout.png: the committed plot of the three drawn leaf blocks (gf_bias, gf_clkbuf, the ladder's ends),
# generated by layout/plot_leaves.py from their GDS files.
docs/gf_leaves_layout.png: layout/plot_leaves.py layout/gfl.py build/layout/gf_bias.gds build/layout/gf_clkbuf.gds build/layout/gf_ladder_lo.gds build/layout/gf_ladder_hi.gds
	$(LAYOUT_PYTHON) layout/plot_leaves.py

# ---- gf_core, the analog top level (checked by signoff/gf_core.toml; simulated by signoff/gimlet_flash.toml) ----
#   build/layout/gf_core.gds   the core: the drawn blocks placed and wired (gdstk, layout/gf_core.py)
#   docs/gf_core_layout.png    its plot (same script; committed)
# The planted layout fault of signoff/gf_core.toml builds this GDS alone (`make build/layout/gf_core.gds`).
build/layout/gf_core.gds: layout/gf_core.py layout/gfl.py build/layout/gf_slice.gds build/layout/gf_clkbuf.gds build/layout/gf_bias.gds build/layout/gf_ladder_lo.gds build/layout/gf_ladder_hi.gds
	$(LAYOUT_PYTHON) layout/gf_core.py

docs/gf_core_layout.png: build/layout/gf_core.gds

# build/layout/gf_core_pex.spice: the extracted core that signoff/gimlet_flash.toml simulates (its `extracted` key),
# hierarchical (layout/core_pex.py): each block's own extraction called as in ip/gf_core.spice, plus the top level's
# wiring and coupling from Magic's flat extraction of the core (capacitance only: a copy of signoff/gf_core.toml
# without its `parasitics` key). The blocks' extractions come from `signoff extract` with their own configurations
# (gf_slice's is build/layout/gf_slice_pex.spice). Any failure stops make and leaves no netlist.
CORE_MAGIC := build/layout/magic_core
build/layout/gf_core_pex.spice: build/layout/gf_core.gds build/layout/gf_slice_pex.spice layout/core_pex.py signoff/gf_core.toml signoff/gf_bias.toml signoff/gf_clkbuf.toml signoff/gf_ladder.toml ip/gf_core.spice ip/gf_bias.spice ip/gf_clkbuf.spice ip/gf_ladder_lo.spice ip/gf_ladder_hi.spice $(LAYOUT_SPICE) ip/gf_slice.spice
	rm -rf $(CORE_MAGIC) $@
	mkdir -p $(CORE_MAGIC)
	grep -v '^parasitics = ' signoff/gf_core.toml > $(CORE_MAGIC)/gf_core_c.toml
	signoff extract $(CORE_MAGIC)/gf_core_c.toml gf_core --out build/signoff/gf_core_magic --to $(CORE_MAGIC)/core > $(CORE_MAGIC)/extract.log 2>&1 && \
	signoff extract signoff/gf_bias.toml gf_bias --out build/signoff/gf_bias_magic --to $(CORE_MAGIC)/bias >> $(CORE_MAGIC)/extract.log 2>&1 && \
	signoff extract signoff/gf_clkbuf.toml gf_clkbuf --out build/signoff/gf_clkbuf_magic --to $(CORE_MAGIC)/clkbuf >> $(CORE_MAGIC)/extract.log 2>&1 && \
	signoff extract signoff/gf_ladder.toml gf_ladder_lo gf_ladder_hi --out build/signoff/gf_ladder_magic --to $(CORE_MAGIC)/ladder >> $(CORE_MAGIC)/extract.log 2>&1 || \
	    { cat $(CORE_MAGIC)/extract.log; echo "pex: signoff extract failed: no $@" >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/core_pex.py $(CORE_MAGIC)/core/gf_core.spice $@ gf_slice=build/layout/gf_slice_pex.spice \
	    gf_bias=$(CORE_MAGIC)/bias/gf_bias.spice gf_clkbuf=$(CORE_MAGIC)/clkbuf/gf_clkbuf.spice \
	    gf_ladder_lo=$(CORE_MAGIC)/ladder/gf_ladder_lo.spice gf_ladder_hi=$(CORE_MAGIC)/ladder/gf_ladder_hi.spice
