# Hard macro: the core, the bias and the controller's block placed and wired in Magic, with its LEF

MACRO_DIR := build/macro
MACRO_GDS := $(MACRO_DIR)/bitra_macro.gds
MACRO_LEF := $(MACRO_DIR)/bitra_macro.lef
MACRO_TMP := $(CURDIR)/$(MACRO_DIR)/tmp
MACRO_SOURCES := layout/bitra_macro.tcl layout/devices.tcl layout/pins.py layout/macro_parts.py \
	scripts/lef_pins.tcl

# The bench's start element, defined before the macro rule names it
START_OSDI := build/osdi/start_value.osdi

.PHONY: macro macro-png

macro: $(MACRO_GDS) $(MACRO_LEF) $(START_OSDI)

$(MACRO_LEF): $(MACRO_GDS)

# Magic numbers the generated cells of each session alike, so the blocks'
# children are renamed apart before Magic reads the three together.
$(MACRO_GDS): $(LAYOUT_GDS) $(BIAS_GDS) $(FLOW_GDS) $(MACRO_SOURCES)
	rm -rf $(MACRO_DIR)
	mkdir -p $(MACRO_TMP)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=$(LAYOUT_GDS) -rd pins=$(MACRO_DIR)/core.pins -r layout/pins.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=$(BIAS_GDS) -rd pins=$(MACRO_DIR)/bias.pins -r layout/pins.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd target=$(MACRO_DIR)/parts.gds \
		-rd parts="$(LAYOUT_GDS):bitra_core:core_ $(BIAS_GDS):bitra_bias:bias_ $(FLOW_GDS):bitra_ctrl_block:" \
		-r layout/macro_parts.py
	cd $(MACRO_DIR) && TMPDIR=$(MACRO_TMP) BITRA_CTRL_DEF=$(abspath $(FLOW_DEF)) \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bitra_macro.tcl \
		< /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(TCLSH) scripts/lef_pins.tcl --lef $(MACRO_LEF) --depth 3.0 \
		--logic "clk rst_n test_mode cfg_en cfg_data cfg_out" > $(MACRO_DIR)/lef_pins.txt \
		|| { cat $(MACRO_DIR)/lef_pins.txt; exit 1; }

macro-png: doc/bitra_macro_layout.png

doc/bitra_macro_layout.png: $(MACRO_GDS) layout/layout_png.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=$(MACRO_GDS) -rd png=$@ \
		-rd width=1000 -rd height=1000 -r layout/layout_png.py

# Start values of the macro bench's operating points

.PHONY: start-value
start-value: $(START_OSDI)

$(START_OSDI): benches/start_value.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@
