PLOTS_JOBS ?= 2
PLOTS_VENV := build/venv
MATPLOTLIB_VERSION := 3.11.2
PLOTS_STAMP := $(PLOTS_VENV)/matplotlib-$(MATPLOTLIB_VERSION)

.PHONY: plots

$(PLOTS_STAMP):
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet matplotlib==$(MATPLOTLIB_VERSION)
	touch $@

# datasheet figures: signoff sim into build/plots, PNGs and doc/plots.rst into doc/; PLOTS_JOBS runs at once
plots: all layout $(PLOTS_STAMP)
	$(PLOTS_VENV)/bin/python -B doc/plots/generate.py --jobs $(PLOTS_JOBS)
