# Controller RTL for Icarus, in the form d_cosim loads through ivlng

IVERILOG ?= iverilog
RTL_SOURCES := rtl/bitra_ctrl.sv rtl/bitra_ctrl_cosim.sv
RTL_VVP := build/rtl/bitra_ctrl.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s bitra_ctrl_cosim -o $@ $(RTL_SOURCES)
