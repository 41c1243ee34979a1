PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all coder test pytest signoff pending clean

all: test

# whole coder at typical, printing every figure
coder:
	signoff sim signoff/coder.toml sine --corner tt
	signoff sim signoff/coder.toml idle --corner tt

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
