# Dayring

PYTHON ?= /usr/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= mixer
CORNER ?= typ

.PHONY: mixer sim test layout layout-png check signoff pending clean

# whole mixer at typ
mixer:
	signoff sim signoff/dayring.toml mixer --corner typ

# one testbench at one corner
sim:
	signoff sim signoff/dayring.toml $(BENCH) --corner $(CORNER)

# drawn core: Magic draws it from the kit's generators, KLayout adds the EXTBlock Magic leaves off
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	rm -f build/layout/dayring_core.gds build/layout/dayring_core_magic.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dayring_core.tcl </dev/null
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/dayring_core_magic.gds build/layout/dayring_core.gds

# picture of the drawn core for the documents
layout-png: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/dayring_core.gds doc/layout_core.png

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

check: layout test pending signoff

clean:
	rm -rf build .pytest_cache
