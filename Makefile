PYTHON ?= python3
CONFIG := signoff/lasosc.toml
CORNER ?= tt_27C_1v20

-include mk/rtl.mk

.PHONY: sim test tables signoff pending

sim: rtl
	signoff sim $(CONFIG) osc --corner $(CORNER)
	$(PYTHON) -m lasosc.plot build/signoff/lasosc.sim.osc/spec/osc/$(CORNER)/osc.raw build/osc_$(CORNER).png

test: rtl
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) -m lasosc.tables build/tables

signoff: rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending
