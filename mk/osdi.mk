# Verilog-A compile

OSDI := build/osdi/quvana_vs.osdi
DECLARATIONS := va/quvana_vs_parameters.vams

.PHONY: osdi
osdi: $(OSDI)

# Parameter declarations from the table
$(DECLARATIONS): quvana/model/parameters.py quvana/model/declarations.py | $(VENV)/installed
	$(PYTHON) -m quvana.model.declarations --out $@

# OpenVAF builds for the host CPU unless told otherwise, and the project never builds for the host CPU
$(OSDI): va/quvana_vs.va $(DECLARATIONS) quvana/model/parameters.py
	mkdir -p $(dir $@)
	openvaf --target_cpu generic $< -o $@
