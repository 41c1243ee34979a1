PYTHON ?= python3
IVERILOG ?= iverilog
CORNER ?= tt
BENCHES := step linearity ota idle ramp sine comparator clockgen logic
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all coder test pytest signoff pending clean $(BENCHES)

all: test

# co-simulation image of the logic, which every deck with dm_logic loads
build/dm_ctrl.vvp: rtl/dm_ctrl.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/dm_ctrl.sv

# whole coder at typical, printing every figure
coder: build/dm_ctrl.vvp
	signoff sim signoff/coder.toml sine --corner tt
	signoff sim signoff/coder.toml idle --corner tt

# one bench at one corner, for example make step CORNER=ss_cold
$(BENCHES): build/dm_ctrl.vvp
	signoff sim signoff/coder.toml $@ --corner $(CORNER)

test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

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
