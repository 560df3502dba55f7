# Drawn inductors: the kit's inductor2 PCell, the Palace solves, their bench models and the what-if runs on them

WHATIF_CORES ?= 3
INDUCTOR_MODELS_CHECK := build/inductor_models

.PHONY: inductor-models check-inductor-models inductor-parts inductor-coupling-signs inductor-coupling

# circuits/inductor_parts.spice and circuits/inductor_parts_own.spice
inductor-models:
	$(TCLSH) scripts/inductor_models.tcl

check-inductor-models:
	$(TCLSH) scripts/inductor_models.tcl --out $(INDUCTOR_MODELS_CHECK)/inductor_parts.spice \
		--own $(INDUCTOR_MODELS_CHECK)/inductor_parts_own.spice
	cmp $(INDUCTOR_MODELS_CHECK)/inductor_parts.spice circuits/inductor_parts.spice
	cmp $(INDUCTOR_MODELS_CHECK)/inductor_parts_own.spice circuits/inductor_parts_own.spice

# Run by hand and never by CI. Each tester run starts up to three transients
# and each macro run four decks of its own, so the run can hold up to four
# times WHATIF_CORES simulators at once.
inductor-parts: layout bias-layout macro rtl model
	$(TCLSH) scripts/inductor_parts.tcl --out build/inductor_parts -j $(WHATIF_CORES)

# circuits/inductor_coupling_signs.txt, which make inductor-couplings reads
inductor-coupling-signs: layout bias-layout
	$(TCLSH) scripts/inductor_coupling.tcl signs --out build/coupling/signs -j $(WHATIF_CORES)

# doc/inductor_coupling.txt and circuits/inductor_coupling_tolerance.txt, which make floorplan reads
inductor-coupling: layout bias-layout
	$(TCLSH) scripts/inductor_coupling.tcl ladder --out build/coupling/ladder -j $(WHATIF_CORES)


INDUCTOR_DIR := build/inductors
INDUCTOR_TABLE := layout/inductor_parts.txt
INDUCTOR_NAMES = $(shell awk '!/^\#/ && NF {print $$1}' $(INDUCTOR_TABLE))
INDUCTOR_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
INDUCTOR_SOLVES := circuits/inductor_solves
EM_CORES ?= 4

.PHONY: inductor-cells inductors-em inductor-groups inductor-em-check inductor-png

# Density rules are left to the chip: a lone part has no fill by design.
inductor-cells: $(INDUCTOR_TABLE) layout/inductors.py layout/inductor_read.tcl
	rm -rf $(INDUCTOR_DIR)/drc
	mkdir -p $(INDUCTOR_DIR)/tmp $(INDUCTOR_DIR)/drc
	TMPDIR=$(CURDIR)/$(INDUCTOR_DIR)/tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd table=$(INDUCTOR_TABLE) \
		-rd folder=$(INDUCTOR_DIR) -r layout/inductors.py
	cd $(INDUCTOR_DIR) && INDUCTOR_DIR=$(CURDIR)/$(INDUCTOR_DIR) INDUCTOR_PARTS="$(INDUCTOR_NAMES)" \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/inductor_read.tcl < /dev/null > magic.log 2>&1 \
		|| { grep -a inductor_read magic.log; exit 1; }
	grep -a "inductor_read: every cell read" $(INDUCTOR_DIR)/magic.log
	for name in $(INDUCTOR_NAMES); do \
		python3 $(INDUCTOR_DRC) --path=$(INDUCTOR_DIR)/$$name.gds --topcell=bitra_$$name --mp=1 --no_density \
			--run_dir=$(INDUCTOR_DIR)/drc/$$name > $(INDUCTOR_DIR)/drc/$$name.log 2>&1; \
		grep -q "Number of DRC errors for maximum rule set: 0" $(INDUCTOR_DIR)/drc/$$name.log \
			|| { echo "$$name fails the kit's DRC, see $(INDUCTOR_DIR)/drc/$$name.log"; exit 1; }; \
		echo "$$name passes the kit's DRC"; \
	done

# Every solve, recorded in circuits/inductor_solves with failures listed
inductors-em: inductor-cells venv
	$(TCLSH) scripts/inductor_em.tcl -j $(EM_CORES) --record $(INDUCTOR_SOLVES)

# Every pair that the floor plan must solve together, at its places, into
# circuits/inductor_groups, with the finer mesh's pair in its mesh.txt
inductor-groups: inductor-cells venv
	$(TCLSH) scripts/inductor_em.tcl -j $(EM_CORES) --pairs --record $(INDUCTOR_SOLVES)

# Known-answer strip and one mesh refinement of the smallest part
inductor-em-check: inductor-cells venv
	$(TCLSH) scripts/inductor_em.tcl --check --record $(INDUCTOR_SOLVES)

inductor-png: doc/inductor_parts.png

doc/inductor_parts.png: inductor-cells layout/inductor_png.py layout/layout_png.py
	TMPDIR=$(CURDIR)/$(INDUCTOR_DIR)/tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd folder=$(INDUCTOR_DIR) \
		-rd parts="$(INDUCTOR_NAMES)" -rd gds=$(INDUCTOR_DIR)/inductors.gds -r layout/inductor_png.py
	TMPDIR=$(CURDIR)/$(INDUCTOR_DIR)/tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=$(INDUCTOR_DIR)/inductors.gds \
		-rd png=$@ -rd width=1400 -rd height=300 -rd shown="134/0 126/0 133/0 63/0" -r layout/layout_png.py
