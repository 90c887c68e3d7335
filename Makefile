# Quvana build

SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG ?= signoff/asap7_ci.toml
JOBS ?= $(shell nproc)

export PYTHONPATH := $(CURDIR)
export QUVANA_JOBS := $(JOBS)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export TMPDIR := /tmp

.PHONY: all lib fit cards liberty merge check test refit-check own-checks pending signoff clean venv

all: liberty

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy lmfit jinja2 matplotlib sympy pytest
	touch $@

include mk/osdi.mk
include mk/grids.mk

# configured cells and corners
CELLS := $(shell $(PYTHON_BASE) -c 'import tomllib; print(" ".join(tomllib.load(open("$(CONFIG)","rb"))["library"]["cells"]))')
CORNERS := $(shell $(PYTHON_BASE) -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("$(CONFIG)","rb")).get("corner",[]) if c.get("lib")))')
FLAVOURS := $(sort $(foreach cell,$(CELLS),$(lastword $(subst _, ,$(cell)))))

lib: fit liberty

FIT_CARDS := --process TT --card nmos_rvt --card pmos_rvt

fit: venv
	$(PYTHON) -m quvana.fit $(FIT_CARDS) --out models/asap7
	$(PYTHON) -m quvana.report.device_fit $(FIT_CARDS) --models models/asap7 --out doc/device_fit.rst

cards: venv
	$(PYTHON) -m quvana.model.cards --models models/asap7 --out build/models/asap7

liberty: venv osdi cards
	for corner in $(CORNERS); do \
	  for cell in $(CELLS); do \
	    $(PYTHON) -m quvana.char $$cell --corner $$corner --kind vs || exit 1; \
	  done; \
	  for flavour in $(FLAVOURS); do \
	    $(PYTHON) -m quvana.liberty.merge --flavour $$flavour --corner $$corner || exit 1; \
	  done; \
	done

check: venv test refit-check liberty own-checks pending signoff

test: venv osdi cards
	$(PYTHON) -m pytest -q

refit-check: venv
	$(PYTHON) -m quvana.fit $(FIT_CARDS) --out build/refit/asap7 --compare models/asap7

own-checks: venv osdi cards liberty
	$(PYTHON) -m quvana.model.agreement --nmos models/asap7/TT/nmos_rvt.json --pmos models/asap7/TT/pmos_rvt.json
	for corner in $(CORNERS); do \
	  $(PYTHON) -m quvana.char.checks $(CELLS) --corner $$corner || exit 1; \
	  for cell in $(CELLS); do \
	    $(PYTHON) -m quvana.char.energy $$cell --corner $$corner || exit 1; \
	  done; \
	done

pending:
	@echo "signoff/pending (figures not yet met and parts not yet built):"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
