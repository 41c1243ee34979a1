PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all coder logic test pytest signoff pending clean

all: test

# co-simulation image of the logic, which every deck with dm_logic loads
build/dm_ctrl.vvp: rtl/dm_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/dm_ctrl.sv

# whole coder at typical, printing every figure
coder: build/dm_ctrl.vvp
	signoff sim signoff/coder.toml sine --corner tt
	signoff sim signoff/coder.toml idle --corner tt

test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	tb/run_logic.sh

signoff: build/dm_ctrl.vvp
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
