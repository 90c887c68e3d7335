# Verilog-A compile

OSDI := build/osdi/quvana_vs.osdi

.PHONY: osdi
osdi: $(OSDI)

# OpenVAF builds for the host CPU unless told otherwise, and the project never builds for the host CPU
$(OSDI): va/quvana_vs.va
	mkdir -p $(dir $@)
	openvaf --target_cpu generic $< -o $@
