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

# Give tools a HOME inside build/ where it is empty or cannot be written, since Yosys and
# others would otherwise write their state under the file system's root
ifeq ($(shell [ -n "$(HOME)" ] && [ -d "$(HOME)" ] && [ -w "$(HOME)" ] && echo writable),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p "$(HOME)")
endif

.PHONY: all lib fit cards liberty check test refit-check device-gate own-checks pending signoff clean venv

all: liberty

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	touch $@

include mk/osdi.mk
include mk/grids.mk

# Configured kit, cells and corners
# A configuration that cannot be read, names an unknown kit or builds no corner stops make here.
CONFIG_FREE_GOALS := clean venv pending
ifneq ($(if $(MAKECMDGOALS),$(filter-out $(CONFIG_FREE_GOALS),$(MAKECMDGOALS)),all),)
CONFIG_WORDS := $(shell $(PYTHON_BASE) -m quvana.config $(CONFIG) || echo config-failed)
ifneq ($(filter config-failed,$(CONFIG_WORDS)),)
$(error configuration $(CONFIG) cannot be built, for the reason printed above)
endif
endif
KIT := $(patsubst kit=%,%,$(filter kit=%,$(CONFIG_WORDS)))
CELLS := $(patsubst cell=%,%,$(filter cell=%,$(CONFIG_WORDS)))
CORNERS := $(patsubst corner=%,%,$(filter corner=%,$(CONFIG_WORDS)))
FLAVOURS := $(sort $(foreach cell,$(CELLS),$(lastword $(subst _, ,$(cell)))))

lib: fit liberty

FIT_CARDS := --process TT --card nmos_rvt --card pmos_rvt

# Threshold offset of both devices in the what-if own check, volts
WHATIF_DVT := 0.03

fit: venv
	$(PYTHON) -m quvana.fit $(FIT_CARDS) --out models/asap7 -j $(JOBS)
	$(PYTHON) -m quvana.report.device_fit $(FIT_CARDS) --models models/asap7 --out doc/device_fit.rst

cards: venv
	$(PYTHON) -m quvana.model.cards --models models/asap7 --out build/models/asap7

liberty: venv osdi cards
	for corner in $(CORNERS); do \
	  for cell in $(CELLS); do \
	    $(PYTHON) -m quvana.char $$cell --kit $(KIT) --corner $$corner --kind vs || exit 1; \
	  done; \
	  $(foreach flavour,$(FLAVOURS),$(PYTHON) -m quvana.liberty.merge --kit $(KIT) --flavour $(flavour) \
	    --corner $$corner $(foreach cell,$(filter %_$(flavour),$(CELLS)),--cell $(cell)) || exit 1;) \
	done

check: venv test refit-check device-gate liberty own-checks pending signoff

test: venv osdi cards
	$(PYTHON) -m pytest

refit-check: venv
	$(PYTHON) -m quvana.fit $(FIT_CARDS) --out build/refit/asap7 --compare models/asap7 -j $(JOBS)

device-gate: venv
	$(PYTHON) -m quvana.fit.gate --models models/asap7 -j $(JOBS)

own-checks: venv osdi cards liberty
	$(PYTHON) -m quvana.model.agreement --nmos models/asap7/TT/nmos_rvt.json --pmos models/asap7/TT/pmos_rvt.json
	$(PYTHON) -m quvana.fit.threshold $(FIT_CARDS) --models models/asap7 --shift $(WHATIF_DVT)
	for corner in $(CORNERS); do \
	  $(PYTHON) -m quvana.char.checks $(CELLS) --kit $(KIT) --corner $$corner || exit 1; \
	  for cell in $(CELLS); do \
	    $(PYTHON) -m quvana.char.energy $$cell --kit $(KIT) --corner $$corner || exit 1; \
	    $(PYTHON) -m quvana.char $$cell --kit $(KIT) --corner $$corner --kind vs \
	      --dvt-n $(WHATIF_DVT) --dvt-p $(WHATIF_DVT) || exit 1; \
	    $(PYTHON) -m quvana.char.whatif $$cell --kit $(KIT) --corner $$corner --dvt $(WHATIF_DVT) || exit 1; \
	  done; \
	done

pending:
	@echo "signoff/pending (figures not yet met and parts not yet built):"
	@cat signoff/pending

signoff:
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
