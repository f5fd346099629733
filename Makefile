CONFIG := signoff/lasosc.toml
CORNER ?= tt_27C_1v20
JOBS ?= 2
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy matplotlib pytest

# the venv comes first so that the benches' python3 finds the same packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

-include mk/rtl.mk

.PHONY: sim test tables signoff pending venv budget

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q $(PACKAGES)
	touch $@

sim: rtl venv
	signoff sim $(CONFIG) osc --corner $(CORNER)
	$(PYTHON) -m lasosc.plot build/signoff/lasosc.sim.osc/spec/osc/$(CORNER)/osc.raw build/osc_$(CORNER).png

test: rtl venv
	$(PYTHON) -m pytest -q tests

tables: venv
	$(PYTHON) -m lasosc.tables build/tables

budget: venv
	$(PYTHON) -m benches.budget --out build/budget --jobs $(JOBS) > build/budget.txt
	cat build/budget.txt

signoff: rtl venv
	signoff run $(CONFIG)

pending:
	@cat signoff/pending
