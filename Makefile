# BITRA build, tests and sign-off

TCLSH ?= tclsh
SIGNOFF ?= signoff

include mk/rtl.mk

.PHONY: all filter check-filter test signoff tester ports clean

all: rtl check-filter

# Filter values, regenerated from the design inputs and compared
filter:
	$(TCLSH) scripts/derive.tcl

check-filter:
	$(TCLSH) scripts/derive.tcl --out build/derive/filter_values.spice --report build/derive/report.txt
	cmp build/derive/filter_values.spice circuits/filter_values.spice

# Block AC runs that give derive.tcl its port tables (typical corner)
ports: rtl
	$(TCLSH) benches/ports.tcl

test: rtl
	$(TCLSH) tests/all.tcl

# Main job: the production trim at the typical corner
tester: rtl
	$(SIGNOFF) sim signoff/bitra.toml tester --corner typ --samples 0

signoff: all
	$(SIGNOFF) run signoff/bitra.toml

clean:
	rm -rf build
