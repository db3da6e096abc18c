# splab130: graded SKY130 layout labs. Entry points others read: test, grade, cells, rules,
# datasheet, block, bench. Every target makes the venv it needs first.
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed-$(shell md5sum pyproject.toml | cut -c1-8)
JOBS ?= $(shell nproc)
LAB ?= 1
SUB ?= labs/lab$(LAB)/reference
REF := ../shared/reference
DESIGN ?= gcd
BLOCK_LIBS ?= ours,kit

.PHONY: venv fixtures test rules cells grade starter datasheet block bench clean

venv: $(STAMP)
$(STAMP): pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "need $(PYTHON) on PATH"; exit 1; }
	@test -x $(PY) || $(PYTHON) -m venv $(VENV)
	@echo "[venv] installing the project and its pinned packages into $(VENV)"
	@$(PY) -m pip install -q --disable-pip-version-check -e .
	@rm -f $(VENV)/.installed-*; touch $@

# The rule-criteria document is copied by command, never retyped.
fixtures: tests/fixtures/rule_criteria.html
tests/fixtures/rule_criteria.html:
	@test -d $(REF) || { echo "missing $(REF): the reference documents sit beside the repo"; exit 1; }
	@mkdir -p tests/fixtures
	@cp $(REF)/001_caf19dad6872f31c.txt $@

# loadgroup: the tests that share one long run (the gcd block) stay on one worker
test: venv fixtures
	@$(PY) -m pytest -n $(JOBS) --dist loadgroup -q -p no:cacheprovider

rules: venv fixtures
	@$(PY) -m splab130 rules

cells: venv fixtures
	@$(PY) -m splab130 cells -j $(JOBS)

grade: venv fixtures
	@$(PY) -m splab130 grade --lab $(LAB) --sub $(SUB) -j $(JOBS)

starter: venv
	@$(PY) -m splab130 starter --lab $(LAB)

datasheet: venv
	@$(PY) -m splab130 datasheet -j $(JOBS)

# a design synthesized, placed, routed and signed off on our cells and the kit's: reports/block.md
block: venv fixtures
	@$(PY) -m splab130 flow --design $(DESIGN) --libs $(BLOCK_LIBS) -j $(JOBS) --report

bench: venv fixtures
	@$(PY) -m splab130 bench -j $(JOBS)

clean:
	rm -rf build
