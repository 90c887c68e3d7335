# Refined index grids

# Refine with the fitted VS cards; GRID_KIND=bsimcmg refines with the kit's cards
GRID_KIND ?= vs
GRID_ROUNDS ?= 4

.PHONY: grids

grids: venv $(if $(filter vs,$(GRID_KIND)),osdi cards)
	for build in $(BUILDS); do \
	  $(PYTHON) -m quvana.char.grid $${build#*:} --kit $(KIT) --corner $${build%%:*} --kind $(GRID_KIND) \
	    --rounds $(GRID_ROUNDS) --jobs $(JOBS) || exit 1; \
	done
