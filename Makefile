# farpel lane

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt_0p70v_25c

.PHONY: all setup lane lane-start lane-behavioural model logic logic-seeds flow pwm sdelay clock offset offset-short wire2x tables model-fit crossed-corners solver-lane channel test pytest signoff clean

all: test

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# block tables, training on the model, then the transistor lane at lane 0's codes
lane: setup
	$(PY) -m farpel.bench lane --corner $(CORNER) --dir build/lane/$(CORNER)

# block tables and training on the model only
model: setup
	$(PY) -m farpel.bench model --corner $(CORNER) --dir build/model/$(CORNER)

# the logic bench, cocotb on Icarus
logic: setup
	$(PY) -m farpel.logic_bench

# train_tt, train_ss and train_ff of the logic bench on other link seeds, with a table of the results
LINK_SEEDS ?= 101,102,103,104
SEED_JOBS ?= 2
logic-seeds: setup
	$(PY) scripts/link_seeds.py --seeds $(LINK_SEEDS) --jobs $(SEED_JOBS)

# the logic through the ORFS asap7 flow, routed and timed at the slow and fast corners
flow:
	$(PYTHON) scripts/flow.py

# committed corner tables of the logic bench, from their generator
CORNERS := tt_0p70v_25c ss_0p665v_105c ff_0p735v_0c
tables: setup
	for corner in $(CORNERS); do \
		$(PY) -m farpel.tables --corner $$corner --out tests/cases/tables/$$corner.json || exit 1; done

# transistor lane at pulse-width codes 16 and 23 at tt, against the model
model-fit: setup
	mkdir -p build/fit
	for code in 16 23; do \
		$(PY) -m farpel.lane --corner tt_0p70v_25c --pw $$code --phase 41 --trim-even 31 --trim-odd 31 \
			--dir $(CURDIR)/build/fit/tt_pw$$code > build/fit/tt_pw$$code.log 2>&1 || exit 1; done
	$(PY) scripts/plot_model_fit.py --tables tests/cases/tables/tt_0p70v_25c.json \
		--run build/fit/tt_pw16 16 --run build/fit/tt_pw23 23

# the lane bench's whole lane at ss and ff with gear and trapezoidal integration at a 0.25 ps
# maximum step, at the codes the sign-off run of be85dd6 recorded for lane 0: the references
# for the lane's trapezoidal 1.5 ps setting (doc/notes/bench-solver-and-run-length.md)
SOLVER_LANE_DIR := build/solver-lane
solver-lane: setup
	$(PY) scripts/solver_study.py --lane-only --full-lane --codes signoff --settings gear0.25,trap0.25 \
		--corners ss_0p665v_105c,ff_0p735v_0c --jobs 4 --dir $(CURDIR)/$(SOLVER_LANE_DIR)
	$(PY) scripts/solver_study.py --lane-signoff --dir $(CURDIR)/$(SOLVER_LANE_DIR)

# every block's bench at the crossed corners, outside CI
crossed-corners: setup
	$(PY) scripts/crossed_corners.py

# block benches at one corner
pwm sdelay clock offset: setup
	signoff sim signoff/farpel.toml $@ --corner $(CORNER)

# one seed calibrated in the calibration state and with a hard short across the pads
SEED ?= 12
offset-short: setup
	$(PY) -m farpel.offset --corner $(CORNER) --short-alone $(SEED) --dir build/offset-short/$(CORNER)

# the lane and the offset copies with doubled wire loads, at the slow corner
wire2x: setup
	signoff sim signoff/farpel.toml wire2x --corner ss_0p665v_105c

# the transistor lane from random divider start states, at given codes
PW ?= 20
PHASE ?= 17
lane-start: setup
	$(PY) -m farpel.lane --corner $(CORNER) --pw $(PW) --phase $(PHASE) --trim-even 32 --trim-odd 32 \
		--random-start 7 --dir build/lane/$(CORNER).start7

# the lane on behavioural stand-ins, for bench work only
lane-behavioural: setup
	$(PY) -m farpel.lane --corner $(CORNER) --pw $(PW) --phase $(PHASE) --trim-even 32 --trim-odd 32 \
		--behavioural --dir build/lane/$(CORNER).behavioural

# block benches from their generators in scripts/gen
GENERATORS := $(filter-out scripts/gen/common.py,$(wildcard scripts/gen/*.py))

.PHONY: generate
generate: setup
	for generator in $(GENERATORS); do $(PY) $$generator || exit 1; done

channel: setup
	signoff sim signoff/farpel.toml channel --corner tt_0p70v_25c

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup
	@printf 'open items in signoff/pending:\n'
	@cat signoff/pending
	signoff run signoff/farpel.toml

test: pytest signoff

clean:
	rm -rf build
