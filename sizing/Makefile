# Sizing tables of Gimlet-Flash (generated files; see sizing/*.py doc strings).
# From the repository root:  make -C sizing tables   (or paste these rules, with
# the paths as written, into the top Makefile).
PY ?= python3
SIZING := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

.PHONY: tables delay
tables:
	cd $(SIZING)/.. && $(PY) sizing/techsweep.py --out sizing/tables --jobs 2
