# Dayring

PYTHON ?= /usr/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= mixer
CORNER ?= typ

.PHONY: mixer sim test check signoff pending clean

# whole mixer at typ
mixer:
	signoff sim signoff/dayring.toml mixer --corner typ

# one testbench at one corner
sim:
	signoff sim signoff/dayring.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test pending signoff

clean:
	rm -rf build .pytest_cache
