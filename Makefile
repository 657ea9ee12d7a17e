# ------------------------------------------------------------------------------
# Makefile    Build, test and sign-off of jalstimsizer blocks
# ------------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
BLOCK  := blocks/stim_driver
BUILD  := build
GMID   := $(BUILD)/gmid

.PHONY: all setup tools tables headroom size benchmark benchmark-study predict netlist layout cascode crossings train signoff check-deep-nwell arrays-drawing test clean

all: netlist layout

# ---- Environment -------------------------------------------------------------
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# gnuplot draws the gm/ID plots; it comes from Debian when the machine lacks it.
tools:
	@command -v gnuplot >/dev/null || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox; }

setup: $(VENV)/installed tools

# ---- gm/ID tables ------------------------------------------------------------
$(GMID)/index.json: jalstimsizer/gmid.toml jalstimsizer/gmid.py jalstimsizer/kit.py \
                    jalstimsizer/templates/gmid_sweep.spice.j2 | $(VENV)/installed
	$(PY) -m jalstimsizer.cli tables --out $(GMID)

$(GMID)/plots/done: $(GMID)/index.json jalstimsizer/plots.py | setup
	$(PY) -m jalstimsizer.cli plot --tables $(GMID) --out $(GMID)/plots
	touch $@

tables: $(GMID)/index.json $(GMID)/plots/done

# ---- Sizing ------------------------------------------------------------------
# The study writes sizes.toml, which is committed, so the build does not run
# it. The headroom step prints the ladder and window of the committed sizes.
headroom: tables
	$(PY) -m jalstimsizer.cli headroom $(BLOCK)

size: tables
	$(PY) -m jalstimsizer.cli size $(BLOCK)

predict: tables
	$(PY) -m jalstimsizer.cli predict $(BLOCK)

# The study on the tables against the same study with ngspice in the loop,
# outside CI; doc/size_benchmark.md is committed.
benchmark: tables
	$(PY) -m jalstimsizer.cli benchmark $(BLOCK)

# The study on the tables alone, timed in one process on one core; the table
# of doc/study_speed.md is committed.
benchmark-study: tables
	taskset -c 0 $(PY) -m jalstimsizer.cli speed $(BLOCK)

# ---- Views -------------------------------------------------------------------
netlist: setup
	$(PY) -m jalstimsizer.cli netlist $(BLOCK)

layout: netlist
	$(PY) -m jalstimsizer.cli layout $(BLOCK) --build $(BUILD)

# ---- Drawings ----------------------------------------------------------------
# The matched arrays of the floorplan as drawn in the GDS, with the klayout
# module of $(PYTHON_EXE).
arrays-drawing:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: the arrays drawing needs a Python with the klayout module" >&2; exit 2; }
	$(PYTHON_EXE) jalstimsizer/drawings/arrays.py $(BUILD)/stim_driver/stim_driver.gds $(BLOCK)/floorplan.toml --out doc/stim_driver_arrays.svg

# ---- Studies -----------------------------------------------------------------
# Ripple against the output cascode length; doc/cascode_study.md is committed.
cascode: setup
	$(PY) -m jalstimsizer.cli cascode $(BLOCK)

# Characterisation on the extracted netlist, outside CI; doc/crossings.md,
# doc/pulse_train.md and doc/pulse_train.csv are committed.
crossings: setup
	test -f $(BUILD)/extracted/stim_driver.spice || signoff extract signoff/stim_driver.toml stim_driver
	$(PY) -m jalstimsizer.cli crossings

train: setup
	test -f $(BUILD)/extracted/stim_driver.spice || signoff extract signoff/stim_driver.toml stim_driver
	$(PY) -m jalstimsizer.cli train

# ---- Checks ------------------------------------------------------------------
# The swap_gmid_axes fault runs tests/test_prediction.py, which reads the tables.
signoff: all tables
	signoff run signoff/stim_driver.toml

# ---- Layout checks -----------------------------------------------------------
# Every NMOS inside deep n-well and every deep n-well in its n-well ring, on the
# drawn GDS, with the klayout module of $(PYTHON_EXE).
check-deep-nwell:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: the deep n-well check needs a Python with the klayout module" >&2; exit 2; }
	$(PYTHON_EXE) jalstimsizer/checks/deep_nwell.py $(BUILD)/stim_driver/stim_driver.gds

# The sizes step's tests run two whole studies, so they run in a pytest of
# their own beside the rest, which mostly run one ngspice at a time.
STUDY_TESTS := tests/test_size.py tests/test_retarget.py

test: setup tables
	@mkdir -p $(BUILD)
	@rm -f $(BUILD)/pytest-studies.status
	@( $(PY) -m pytest -q -rxX $(STUDY_TESTS) > $(BUILD)/pytest-studies.txt 2>&1; 	   echo $$? > $(BUILD)/pytest-studies.status ) & 	$(PY) -m pytest -q -rxX $(addprefix --ignore=,$(STUDY_TESTS)); status=$$?; wait; 	echo "---- $(STUDY_TESTS) ----"; cat $(BUILD)/pytest-studies.txt; 	test $$status -eq 0 && test "$$(cat $(BUILD)/pytest-studies.status)" = 0

clean:
	rm -rf $(BUILD) spec
