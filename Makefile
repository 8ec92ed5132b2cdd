# Dayring

PYTHON ?= /usr/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= mixer
CORNER ?= typ

.PHONY: mixer sim model model-lint test layout layout-png rules check signoff pending clean

# whole mixer at typ
mixer:
	signoff sim signoff/dayring.toml mixer --corner typ

# one testbench at one corner
sim:
	signoff sim signoff/dayring.toml $(BENCH) --corner $(CORNER)

# model testbench at one corner: block parameters, the transistor gain and two-tone run, the model
model:
	signoff sim signoff/dayring.toml model --corner $(CORNER) --out build/model/$(CORNER)

# the model and its testbench through Verilator's lint
model-lint:
	verilator --lint-only -Wall --timing --top-module dayring_model_tb \
		model/dayring_model.sv model/dayring_model_tb.sv

# trim pick from a tester's readings file, or from the netlist at a corner
# signoff runs the nominal case and samples 1 to N together, so SAMPLE=N runs N + 1 trims
.PHONY: trim
trim:
ifdef READINGS
	$(PYTHON) -m dayring.trim $(READINGS)
else ifdef SAMPLE
	signoff sim signoff/dayring.toml trim --corner $(CORNER) -j 2 \
		--samples $(if $(filter 1,$(SAMPLE)),2,$(SAMPLE)) --out build/trim/$(CORNER)_samples
	$(PYTHON) -m dayring.trim --table \
		build/trim/$(CORNER)_samples/spec/trim/$(CORNER)_sample_$(SAMPLE)/readings.txt
else
	signoff sim signoff/dayring.toml trim --corner $(CORNER) --out build/trim/$(CORNER)
	$(PYTHON) -m dayring.trim --table build/trim/$(CORNER)/spec/trim/$(CORNER)/readings.txt
endif

# trim on mismatch samples at typ, outside CI: the leakage testbench and the trim record on the
# same seeds, then the table over the samples
# A sample over the leakage limit makes the leakage run exit 1, so that exit is let pass and the
# table lists the sample. A run that fails leaves no waveform, and the table stops on that.
MISMATCH_SAMPLES ?= 12
MISMATCH_SEED ?= 0
MISMATCH_JOBS ?= 3
MISMATCH_DIR := build/trim_mismatch

.PHONY: trim-mismatch
trim-mismatch: layout
	-signoff sim signoff/dayring.toml leakage --corner typ -j $(MISMATCH_JOBS) --samples $(MISMATCH_SAMPLES) \
		--seed $(MISMATCH_SEED) --out $(MISMATCH_DIR)/leakage
	signoff sim signoff/dayring.toml trim_record --corner typ -j $(MISMATCH_JOBS) --samples $(MISMATCH_SAMPLES) \
		--seed $(MISMATCH_SEED) --out $(MISMATCH_DIR)/record
	$(PYTHON) -m dayring.trimrecord --table $(MISMATCH_DIR)/record/spec/trim_record \
		--leakage $(MISMATCH_DIR)/leakage/spec/leakage > $(MISMATCH_DIR)/table.md
	cat $(MISMATCH_DIR)/table.md

# drawn core: Magic draws it from the kit's generators, KLayout adds the EXTBlock Magic leaves off
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -f build/layout/dayring_core.gds build/layout/dayring_core_magic.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dayring_core.tcl </dev/null
	$(PYTHON) layout/extblock.py build/layout/dayring_core_magic.gds build/layout/dayring_core.gds

# picture of the drawn core for the documents
layout-png: layout
	$(PYTHON) layout/picture.py build/layout/dayring_core.gds doc/layout_core.png

# own measurement of LU.b and the wide-metal spacing rules
rules: layout
	$(PYTHON) -m dayring.rules build/layout/dayring_core.gds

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

check: rules test pending signoff

clean:
	rm -rf build .pytest_cache
