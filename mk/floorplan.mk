# Floor plan of the macro with its drawn inductors: checks, record and picture

FLOORPLAN_DIR := build/floorplan
FLOORPLAN_PLAN := layout/floorplan.txt
FLOORPLAN_ROUTES := tests/cases/derive/routes.txt
FLOORPLAN_TMP := $(CURDIR)/$(FLOORPLAN_DIR)/tmp
FLOORPLAN_SHOWN := 189/0 8/0 27/0 134/0 126/0 63/0

COUPLING_TABLE := circuits/inductor_couplings.txt

# Checks that are recorded without failing make floorplan. None is open since
# the vss guard beside the Le strip took its coupling to L2 under a third of
# its tolerance.
FLOORPLAN_OPEN :=
COUPLING_TOLERANCE := circuits/inductor_coupling_tolerance.txt
COUPLING_CHECK := build/floorplan_check

COUPLING_GROUPS := circuits/inductor_groups

.PHONY: floorplan inductor-couplings check-inductor-couplings

# Parts that the plan gives another lead, drawn into $(1)/parts
define floorplan_leads
	mkdir -p $(1)/parts $(1)/tmp
	redraw="$$($(TCLSH) scripts/floorplan.tcl leads --plan $(FLOORPLAN_PLAN) --table $(INDUCTOR_TABLE) \
		--out $(1)/parts.txt)" || exit 1; \
	if [ -n "$$redraw" ]; then \
		TMPDIR=$(CURDIR)/$(1)/tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd table=$(1)/parts.txt \
			-rd folder=$(1)/parts -rd only="$$redraw" -r layout/inductors.py || exit 1; \
	fi
endef

# A part that the plan gives another lead than the table is drawn into the
# scratch folder by layout/inductors.py alone, so its lead sees the kit's
# DRC only once the table carries it. The GDS and the picture are written
# before the verdict, so that a failing plan can be looked at.
floorplan: inductor-cells $(FLOORPLAN_PLAN) scripts/floorplan.tcl layout/floorplan.py layout/layout_png.py
	rm -rf $(FLOORPLAN_DIR)
	$(call floorplan_leads,$(FLOORPLAN_DIR))
	status=0; \
	$(TCLSH) scripts/floorplan.tcl check --plan $(FLOORPLAN_PLAN) --table $(INDUCTOR_TABLE) \
		--parts $(INDUCTOR_DIR) --scratch $(FLOORPLAN_DIR)/parts --routes $(FLOORPLAN_ROUTES) \
		--record doc/floorplan.txt --drawing $(FLOORPLAN_DIR)/drawing.txt --couplings $(COUPLING_TABLE) \
		--tolerance $(COUPLING_TOLERANCE) --groups $(COUPLING_GROUPS) --open "$(FLOORPLAN_OPEN)" || status=$$?; \
	[ -f $(FLOORPLAN_DIR)/drawing.txt ] || exit 1; \
	TMPDIR=$(FLOORPLAN_TMP) KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd shapes=$(FLOORPLAN_DIR)/drawing.txt \
		-rd gds_out=$(FLOORPLAN_DIR)/floorplan.gds -r layout/floorplan.py || exit 1; \
	TMPDIR=$(FLOORPLAN_TMP) KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=$(FLOORPLAN_DIR)/floorplan.gds \
		-rd png=doc/floorplan.png -rd width=900 -rd height=900 -rd shown="$(FLOORPLAN_SHOWN)" \
		-r layout/layout_png.py || exit 1; \
	exit $$status

# The coupling table that the sparam and macro benches enter, written by the
# floor plan from the group solves, with the signs of
# circuits/inductor_coupling_signs.txt for the pairs that are not solved
inductor-couplings: floorplan

check-inductor-couplings: inductor-cells
	rm -rf $(COUPLING_CHECK)
	$(call floorplan_leads,$(COUPLING_CHECK))
	$(TCLSH) scripts/floorplan.tcl check --plan $(FLOORPLAN_PLAN) --table $(INDUCTOR_TABLE) \
		--parts $(INDUCTOR_DIR) --scratch $(COUPLING_CHECK)/parts --routes $(FLOORPLAN_ROUTES) \
		--record $(COUPLING_CHECK)/floorplan.txt --drawing $(COUPLING_CHECK)/drawing.txt \
		--couplings $(COUPLING_CHECK)/inductor_couplings.txt --tolerance $(COUPLING_TOLERANCE) \
		--groups $(COUPLING_GROUPS) --open "$(FLOORPLAN_OPEN)"
	cmp $(COUPLING_CHECK)/inductor_couplings.txt $(COUPLING_TABLE)
