# Python venv with the Palace field solver and gmsh, for the route cross-sections

PYTHON ?= python3
VENV := build/venv
VENV_STAMP := $(VENV)/.installed

.PHONY: venv

venv: $(VENV_STAMP)

# The stamp is written last, so a failed install is retried on the next make
$(VENV_STAMP):
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet palace-solver gmsh
	touch $@
