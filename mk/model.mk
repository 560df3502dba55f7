# Verilog-A model, compiled by OpenVAF for ngspice

OPENVAF ?= openvaf
MODEL_OSDI := build/model/bitra.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/bitra.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@
