# snip-pass: `make` builds the library into build/ and installs the views into lib/;
# `make test` rebuilds everything from source and runs the sign-off tests (CI runs this).
PYTHON_BOOT ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

export TMPDIR ?= /tmp
export TERM ?= xterm

.PHONY: all library test block xcheck clean venv

all: library

$(STAMP): requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(STAMP)

library: $(STAMP)
	$(PY) -m snippass.build --install
	$(PY) -m snippass.schematic --install

block: $(STAMP)
	$(PY) -m pytest -q tests/test_block.py

# Independent bench: re-simulate every committed Liberty entry and every datasheet/README figure.
xcheck: $(STAMP)
	$(PY) -m snippass.xcheck

# Rebuild from source, check every spec at schematic level, re-simulate every committed Liberty
# entry and datasheet/README figure on xcheck's own bench, then every test (the block
# included); last the gap list, printed whatever happened and checked against the release
# plan's evidence and the measured figures (it fails when GAPS.md is not current both ways).
# The first failure's status is the target's status.
test: $(STAMP)
	@rc=0; \
	$(PY) -m snippass.build || rc=$$?; \
	$(PY) -m snippass.schematic || { s=$$?; [ $$rc -ne 0 ] || rc=$$s; }; \
	$(PY) -m snippass.xcheck || { s=$$?; [ $$rc -ne 0 ] || rc=$$s; }; \
	$(PY) -m pytest -q tests || { s=$$?; [ $$rc -ne 0 ] || rc=$$s; }; \
	$(PY) -m snippass.gaps || { s=$$?; [ $$rc -ne 0 ] || rc=$$s; }; \
	exit $$rc

clean:
	rm -rf build
