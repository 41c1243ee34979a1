PYTHON ?= python3
CORNER ?= tt
BENCHES := step linearity ota idle ramp sine comparator clockgen
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all coder test pytest signoff pending clean $(BENCHES)

all: test

# whole coder at typical, printing every figure
coder:
	signoff sim signoff/coder.toml sine --corner tt
	signoff sim signoff/coder.toml idle --corner tt

# one bench at one corner, for example make step CORNER=ss_cold
$(BENCHES):
	signoff sim signoff/coder.toml $@ --corner $(CORNER)

test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
