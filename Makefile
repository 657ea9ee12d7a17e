# ------------------------------------------------------------------------------
# Makefile    Build, test and sign-off of jalstimsizer blocks
# ------------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
BLOCK  := blocks/stim_driver
BUILD  := build

.PHONY: all setup netlist layout signoff test clean

all: netlist layout

# ---- Environment -------------------------------------------------------------
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/installed

# ---- Views -------------------------------------------------------------------
netlist: setup
	$(PY) -m jalstimsizer.cli netlist $(BLOCK)

layout: netlist
	$(PY) -m jalstimsizer.cli layout $(BLOCK) --build $(BUILD)

# ---- Checks ------------------------------------------------------------------
signoff: all
	signoff run signoff/stim_driver.toml

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf $(BUILD) spec
