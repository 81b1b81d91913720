# docs/plots.mk: the datasheet's plots from one sign-off run (docs/plots.py). Included by the top Makefile
# (`include docs/plots.mk`).
#   make plots COMMIT=abc1234 [RUN=build/signoff/gimlet_flash] [LABEL=.ci/run]
# RUN is the run folder of signoff/gimlet_flash.toml that `signoff run` left; COMMIT the commit it was made at (printed
# on every plot); LABEL, if given, is how the plots and captions name the run in place of its folder (for a CI
# run's folder outside the checkout: LABEL=.ci/run). Writes docs/plot_*.png and the plots block of docs/datasheet.md; exits non-zero when a plot's
# input is missing or unparsed (the other plots are still made). Needs matplotlib and numpy (requirements.txt).

PLOTS_RUN    ?= $(if $(RUN),$(RUN),build/signoff/gimlet_flash)
PLOTS_PYTHON ?= $(shell python3 -c 'import matplotlib, numpy' 2>/dev/null && echo python3 || echo build/venv/bin/python)

.PHONY: plots
plots:
	@test -n "$(COMMIT)" || { echo "plots: give the run's commit: make plots COMMIT=abc1234 [RUN=$(PLOTS_RUN)]" >&2; exit 2; }
	$(PLOTS_PYTHON) docs/plots.py --run $(PLOTS_RUN) --commit $(COMMIT) $(if $(LABEL),--label '$(LABEL)')
