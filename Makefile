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

# Keep BLAS on one thread. The joint refinement stops where its cost levels off, and where that lies moves
# with the order of OpenBLAS's sums, which it splits by the cores it sees: a refit on two cores with OpenBLAS
# threads moved 14 of the 39 fitted parameters of pmos_rvt against a fit on one thread.
export OPENBLAS_NUM_THREADS := 1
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
CONFIGURED_CELLS := $(patsubst cell=%,%,$(filter cell=%,$(CONFIG_WORDS)))
CONFIGURED_CORNERS := $(patsubst corner=%,%,$(filter corner=%,$(CONFIG_WORDS)))
UNBUILT_CORNERS := $(patsubst unbuilt=%,%,$(filter unbuilt=%,$(CONFIG_WORDS)))
CONFIGURED_BUILDS := $(patsubst build=%,%,$(filter build=%,$(CONFIG_WORDS)))
CELLS := $(CONFIGURED_CELLS)
CORNERS := $(CONFIGURED_CORNERS)
FLAVOURS := $(sort $(foreach cell,$(CELLS),$(lastword $(subst _, ,$(cell)))))

# Cells built at each corner, as CORNER:CELL, narrowed by CELLS and CORNERS
BUILDS := $(foreach build,$(CONFIGURED_BUILDS),$(if $(and \
  $(filter $(firstword $(subst :, ,$(build))),$(CORNERS)),$(filter $(lastword $(subst :, ,$(build))),$(CELLS))),$(build)))

# Cells built at a corner, and those of one flavour there
built_at = $(patsubst $(1):%,%,$(filter $(1):%,$(BUILDS)))
built_flavour = $(filter %_$(2),$(call built_at,$(1)))

# Corners at which the configuration builds a cell
configured_at = $(patsubst %:$(1),%,$(filter %:$(1),$(CONFIGURED_BUILDS)))

# Check CELLS and CORNERS
# A cell or corner named on the command line must be configured and take part in at least one build, so that
# a misspelt or unbuilt name stops make before anything is built instead of running an empty loop.
ifneq ($(CONFIG_WORDS),)
ifeq ($(strip $(CELLS)),)
$(error CELLS names no cell)
endif
ifeq ($(strip $(CORNERS)),)
$(error CORNERS names no corner)
endif
$(foreach cell,$(CELLS),$(if $(filter $(cell),$(CONFIGURED_CELLS)),, \
  $(error CELLS names $(cell), which $(CONFIG) does not configure)))
$(foreach corner,$(CORNERS),$(if $(filter $(corner),$(CONFIGURED_CORNERS)),,$(if $(filter $(corner),$(UNBUILT_CORNERS)), \
  $(error CORNERS names $(corner), at which $(CONFIG) builds no cell), \
  $(error CORNERS names $(corner), which $(CONFIG) does not configure))))
ifneq ($(origin CELLS),file)
$(foreach cell,$(CELLS),$(if $(filter %:$(cell),$(BUILDS)),, \
  $(error CELLS names $(cell), which is not built at $(CORNERS) ($(CONFIG) builds it at \
  $(or $(call configured_at,$(cell)),no corner)))))
endif
ifneq ($(origin CORNERS),file)
$(foreach corner,$(CORNERS),$(if $(call built_at,$(corner)),, \
  $(error CORNERS names $(corner), at which $(CONFIG) builds none of $(CELLS))))
endif
endif

# Merged libraries of the narrowed build
MERGED_LIBRARIES := $(strip $(foreach corner,$(CORNERS),$(foreach flavour,$(FLAVOURS), \
  $(if $(call built_flavour,$(corner),$(flavour)),build/lib/quvana_$(KIT)_$(flavour)_$(corner).lib))))

lib: fit liberty

# Fitted cards
# make fit fits every card of the kit; the refit check and the threshold what-if take the fixed sample
FIT_PROCESSES := TT FF SS
FIT_CARD_NAMES := nmos_rvt pmos_rvt nmos_lvt pmos_lvt nmos_slvt pmos_slvt
FIT_CARDS := --process TT --card nmos_rvt --card pmos_rvt

# Corners of the ring oscillator in the device fit report
RING_CORNERS := tt ff ss

# Threshold offset of both devices in the what-if own check, volts
WHATIF_DVT := 0.03

# Fit every card, then judge them all
# A card that misses its gate is not written and the fit of its process exits 1, so the loop goes on and the
# device gate decides: every card is committed and within the gate, or stands in signoff/pending by name. A
# ring with no result leaves the report to name why, and the report fails where a fitted corner has none.
fit: venv osdi
	for process in $(FIT_PROCESSES); do \
	  $(PYTHON) -m quvana.fit --process $$process $(foreach card,$(FIT_CARD_NAMES),--card $(card)) \
	    --out models/asap7 -j $(JOBS) || echo "fit: cards of $$process not written are judged by the device gate"; \
	done
	$(MAKE) --no-print-directory cards
	for corner in $(RING_CORNERS); do \
	  $(PYTHON) -m quvana.char.ring --kit asap7 --corner $$corner -j $(JOBS) || echo "ring: no pass at $$corner"; \
	done
	$(PYTHON) -m quvana.report.device_fit --models models/asap7 --out doc/device_fit.rst -j $(JOBS)
	$(PYTHON) -m quvana.fit.gate --models models/asap7 --pending signoff/pending --config $(CONFIG) -j $(JOBS)

cards: venv
	$(PYTHON) -m quvana.model.cards --models models/asap7 --out build/models/asap7

# Remove the merged libraries first, so that a failed characterisation or merge leaves none that signoff
# could read as current
liberty: venv osdi cards
	rm -f $(MERGED_LIBRARIES)
	for build in $(BUILDS); do \
	  $(PYTHON) -m quvana.char $${build#*:} --kit $(KIT) --corner $${build%%:*} --kind vs || exit 1; \
	done
	$(foreach corner,$(CORNERS),$(foreach flavour,$(FLAVOURS),$(if $(call built_flavour,$(corner),$(flavour)), \
	  $(PYTHON) -m quvana.liberty.merge --kit $(KIT) --flavour $(flavour) --corner $(corner) \
	  $(foreach cell,$(call built_flavour,$(corner),$(flavour)),--cell $(cell)) || exit 1;)))

check: venv test refit-check device-gate liberty own-checks pending signoff

test: venv osdi cards
	$(PYTHON) -m pytest

# Refit pmos_rvt a second time on NumPy's AVX2 kernels, whose exp, log and power round otherwise than
# AVX-512's, so that the committed cards cannot hang on the last bit of one CPU's arithmetic. These are the
# AVX-512 groups that the pinned NumPy 2.4 dispatches; it warns on the older names.
AVX2_ONLY := X86_V4 AVX512_ICL AVX512_SPR

refit-check: venv
	$(PYTHON) -m quvana.fit $(FIT_CARDS) --out build/refit/asap7 --compare models/asap7 -j $(JOBS)
	NPY_DISABLE_CPU_FEATURES="$(AVX2_ONLY)" $(PYTHON) -m quvana.fit --process TT --card pmos_rvt \
	  --out build/refit-avx2/asap7 --compare models/asap7 -j $(JOBS)

device-gate: venv
	$(PYTHON) -m quvana.fit.gate --models models/asap7 --pending signoff/pending --config $(CONFIG) -j $(JOBS)

own-checks: venv osdi cards liberty
	$(PYTHON) -m quvana.model.agreement --nmos models/asap7/TT/nmos_rvt.json --pmos models/asap7/TT/pmos_rvt.json
	$(PYTHON) -m quvana.fit.threshold $(FIT_CARDS) --models models/asap7 --shift $(WHATIF_DVT)
	$(foreach corner,$(CORNERS),$(if $(call built_at,$(corner)), \
	  $(PYTHON) -m quvana.char.ring --kit $(KIT) --corner $(corner) -j $(JOBS) || exit 1; \
	  $(PYTHON) -m quvana.char.checks $(call built_at,$(corner)) --kit $(KIT) --corner $(corner) || exit 1;))
	for build in $(BUILDS); do \
	  corner=$${build%%:*}; cell=$${build#*:}; \
	  $(PYTHON) -m quvana.char.energy $$cell --kit $(KIT) --corner $$corner || exit 1; \
	  $(PYTHON) -m quvana.char $$cell --kit $(KIT) --corner $$corner --kind vs \
	    --dvt-n $(WHATIF_DVT) --dvt-p $(WHATIF_DVT) || exit 1; \
	  $(PYTHON) -m quvana.char.whatif $$cell --kit $(KIT) --corner $$corner --dvt $(WHATIF_DVT) || exit 1; \
	done
	$(PYTHON) -m quvana.char.playback --kit $(KIT) $(foreach build,$(BUILDS),--build $(build)) -j $(JOBS)

pending:
	@echo "signoff/pending (figures not yet met and parts not yet built):"
	@cat signoff/pending

signoff:
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
