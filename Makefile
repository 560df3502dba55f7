# BITRA build, tests and sign-off

TCLSH ?= tclsh
SIGNOFF ?= signoff

include mk/rtl.mk
include mk/layout.mk
include mk/bias.mk
include mk/model.mk
include mk/flow.mk
include mk/macro.mk
include mk/plots.mk
include mk/palace.mk
include mk/srf.mk
include mk/inductors.mk
include mk/two_tone.mk
include mk/supply.mk
include mk/floorplan.mk

.PHONY: all filter check-filter check-ports wire-loads check-wires routes check-routes test signoff tester ports detector clean

all: rtl flow check-macro-netlist model check-ports check-filter layout bias-layout macro check-wires check-routes

# Filter values, regenerated from the design inputs and compared
filter:
	$(TCLSH) scripts/derive.tcl

check-filter:
	$(TCLSH) scripts/derive.tcl --out build/derive/filter_values.spice --report build/derive/report.txt
	cmp build/derive/filter_values.spice circuits/filter_values.spice

# Block AC runs that give derive.tcl its port and switch tables at every corner
CORNERS := typ slow_cold slow_hot fast_cold
PORT_TABLES := $(foreach corner,$(CORNERS),ports_$(corner)_off.txt ports_$(corner)_on.txt switch_$(corner).txt)

ports:
	$(TCLSH) benches/ports.tcl

check-ports:
	$(TCLSH) benches/ports.tcl --out build/ports/check
	for table in $(PORT_TABLES); do cmp build/ports/check/$$table tests/cases/derive/$$table || exit 1; done

# Wiring capacitance of the filter's nets, from the extracted core
wire-loads: layout
	$(SIGNOFF) extract signoff/bitra_core.toml bitra_core
	$(TCLSH) scripts/wire_loads.tcl

check-wires: layout
	$(SIGNOFF) extract signoff/bitra_core.toml bitra_core
	$(TCLSH) scripts/wire_loads.tcl --out build/wire_loads.txt
	cmp build/wire_loads.txt tests/cases/derive/wire_loads.txt

# Route table of the drawn core, which derive.tcl counts in its network
routes: layout
	cp $(LAYOUT_DIR)/routes.txt tests/cases/derive/routes.txt

check-routes: layout
	cmp $(LAYOUT_DIR)/routes.txt tests/cases/derive/routes.txt

test: rtl venv inductor-cells floorplan
	$(TCLSH) tests/all.tcl

# Detector testbench at typical, run by hand
detector:
	mkdir -p build/detector
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\nosdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi\n' > build/detector/.spiceinit
	cd benches && SPICE_USERINIT_DIR=$(CURDIR)/build/detector ngspice -b detector.sp | tee $(CURDIR)/build/detector/detector.log

# Main job: the production trim at the typical corner
tester: rtl layout bias-layout
	$(SIGNOFF) sim signoff/bitra.toml tester --corner typ --samples 0

signoff: all
	$(SIGNOFF) run signoff/bitra.toml

clean:
	rm -rf build
