# Logic: lint, reset test, logic bench and the bench's oscillator tables
.PHONY: rtl-lint reset logic logic-tables

RTL_SOURCES = rtl/nsk_pkg.sv $(filter-out rtl/nsk_pkg.sv,$(sort $(wildcard rtl/*.sv)))
LOGIC_TABLE_CORNERS := ss tt ff
MODEL_RUNS := $(BUILD)/signoff/namskewring.sim.model/spec/model

UNIT_TESTS += rtl-lint

rtl-lint:
	verilator --lint-only -Wall --top-module nsk_logic $(RTL_SOURCES)

reset:
	signoff sim $(CONFIG) reset --corner tt

logic:
	signoff sim $(CONFIG) logic --corner tt

# Slow, typical and fast oscillator shapes from the model bench's characterisation. The tables are taken even
# when a cold start of that bench misses a row; a characterisation that stops leaves none, and the copy fails.
logic-tables: meas model
	for corner in $(LOGIC_TABLE_CORNERS); do \
	  rm -rf $(MODEL_RUNS)/$$corner/tables; \
	  signoff sim $(CONFIG) model --corner $$corner || echo "logic-tables: the model bench at $$corner missed a row" >&2; \
	  bash tb/logic_tables.sh $(MODEL_RUNS)/$$corner/tables tests/cases/logic_$$corner $$corner || exit 1; \
	done
