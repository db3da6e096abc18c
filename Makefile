# splab130: graded SKY130 layout labs. Entry points others read: test, grade, cells, rules,
# datasheet, block, bench. Every target makes the venv it needs first.
SHELL := /bin/bash
# Student folder names never reach an environment: make would expand them there (see shq below).
unexport SUB DIR OUT
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed-$(shell md5sum pyproject.toml | cut -c1-8)
JOBS ?= $(shell nproc)
LAB ?= 1
# A variable's own text as one shell word: make does not expand it (a "$(...)" in a folder name stays
# text) and the shell gets it single-quoted (backticks, spaces and "$" stay text). Folder names come
# from students: never put $(SUB), $(DIR) or $(OUT) in a recipe bare.
shq = '$(subst ','\'',$(value $(1)))'
REF ?= ../shared/reference
DESIGN ?= gcd
BLOCK_LIBS ?= ours,kit
UTILS ?= 40,50,60,70,80

.PHONY: venv fixtures test rules cells grade grade-class starter views datasheet pin-access block block-sweep bench unmet release ci-time clean

venv: $(STAMP)
$(STAMP): pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "need $(PYTHON) on PATH"; exit 1; }
	@test -x $(PY) || $(PYTHON) -m venv $(VENV)
	@echo "[venv] installing the project and its pinned packages into $(VENV)"
	@$(PY) -m pip install -q --disable-pip-version-check -e .
	@rm -f $(VENV)/.installed-*; touch $@

# The rule-criteria document (Design Rule Criteria & Assumptions) is copied by command under its
# readable name, never retyped; the copy is committed, so the tests read nothing outside the repo.
RULE_DOC := sky130-design-rule-criteria-and-assumptions.txt
fixtures: tests/fixtures/$(RULE_DOC)
tests/fixtures/$(RULE_DOC):
	@test -f $(REF)/$(RULE_DOC) || { echo "missing $(REF)/$(RULE_DOC): the reference documents sit beside the repo"; exit 1; }
	@mkdir -p tests/fixtures
	@cp $(REF)/$(RULE_DOC) $@ && chmod 644 $@

# loadgroup: the tests that share one long run (the gcd block) stay on one worker
test: venv fixtures
	@$(PY) -m pytest -n $(JOBS) --dist loadgroup -q -p no:cacheprovider

rules: venv fixtures
	@$(PY) -m splab130 rules

cells: venv fixtures
	@$(PY) -m splab130 cells -j $(JOBS)

grade: venv fixtures
	@$(PY) -m splab130 grade --lab $(call shq,LAB) $(if $(value SUB),--sub $(call shq,SUB),--reference) -j $(JOBS)

# Every student folder under DIR, in parallel: reports, results.json and build/grade/class/labN/<DIR>/grades.csv
# (or under OUT).
grade-class: venv fixtures
	@$(if $(value DIR),,echo "give DIR=folder of student folders"; exit 2;) $(PY) -m splab130 grade-class --lab $(call shq,LAB) --dir $(call shq,DIR) $(if $(value OUT),--out $(call shq,OUT)) -j $(JOBS)

starter: venv
	@$(PY) -m splab130 starter --lab $(call shq,LAB)

# LEF, Liberty (tt, ss, ff) and Verilog into views/, from build/characterize/ where a result is
# fresh (same GDS, same benches) and new simulations where not; a Liberty that breaks an invariant
# (characterize/invariants.py) is refused, one line a problem.
views: cells
	@$(PY) -m splab130 views -j $(JOBS)

datasheet: cells
	@$(PY) -m splab130 datasheet -j $(JOBS)

# OpenROAD's access points on each cell's pins and each cell's met1 obstruction share, beside the
# kit cell of the same function: reports/pin_access.md (and .json, which the unmet list reads)
pin-access: venv
	@$(PY) -m splab130 pin-access -j $(JOBS)

# a design synthesized, placed, routed and signed off on our cells and the kit's: reports/block.md
# (DESIGN=gcd: the whole table; any design: its routing effort, reports/routing.json)
block: venv fixtures
	@$(PY) -m splab130 flow --design $(call shq,DESIGN) --libs $(call shq,BLOCK_LIBS) -j $(JOBS) --report

# the highest utilisation at which DESIGN global-routes without congestion on each library
block-sweep: venv fixtures
	@$(PY) -m splab130 flow --design $(call shq,DESIGN) --libs $(call shq,BLOCK_LIBS) --sweep $(call shq,UTILS) -j $(JOBS) --report

# the report names the commit it measured (and says so when the tree had changes beside it)
bench: venv fixtures
	@$(PY) -m splab130 bench -j $(JOBS) --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"

# reports/unmet.md from the measured figures; a release (a version tag) refuses while it has a row.
unmet: venv
	@$(PY) -m splab130 unmet --print

# .ci/run on a fresh clone held to CORES cores (default 2): reports/ci.json, the unmet list's CI row.
ci-time: venv
	@bash .ci/measure

release: venv
	@$(PY) -m splab130 unmet --release
	@v=$$($(PY) -c 'import importlib.metadata as m; print(m.version("splab130"))'); git tag -a "v$$v" -m "splab130 $$v" && echo "tagged v$$v"

clean:
	rm -rf build
