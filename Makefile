# farpel lane

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt_0p70v_25c

.PHONY: all setup lane lane-start lane-behavioural channel test pytest signoff clean

all: test

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# typical lane on transistors, figures printed
lane: setup
	$(PY) -m farpel.lane --corner $(CORNER) --dir build/lane/$(CORNER)

# the same lane from random divider start states
lane-start: setup
	$(PY) -m farpel.lane --corner $(CORNER) --random-start 7 --dir build/lane/$(CORNER).start7

# the lane on behavioural stand-ins, for bench work only
lane-behavioural: setup
	$(PY) -m farpel.lane --corner $(CORNER) --behavioural --dir build/lane/$(CORNER).behavioural

# netlists and benches from their generators in scripts/gen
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
