# Dayring

PYTHON ?= /usr/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= mixer
CORNER ?= typ
comma := ,

.PHONY: mixer sim model model-lint test run-minutes layout extracted layout-png route-caps iq-route-caps iqrx-route-caps ripple rules check signoff pending plots plot-startup plot-records plot-iq plot-iqrx clean

# whole mixer at typ
mixer: extracted
	signoff sim signoff/dayring.toml mixer --corner typ

# one testbench at one corner
sim: extracted
	signoff sim signoff/dayring.toml $(BENCH) --corner $(CORNER)

# model testbench at one corner: block parameters, the transistor gain and two-tone run, the model
model: extracted
	signoff sim signoff/dayring.toml model --corner $(CORNER) --out build/model/$(CORNER)

# the model and its testbench through Verilator's lint
model-lint:
	verilator --lint-only -Wall --timing --top-module dayring_model_tb \
		model/dayring_model.sv model/dayring_model_tb.sv

# trim pick from a tester's readings file, or from the netlist at a corner
# signoff runs the nominal case and samples 1 to N together, so SAMPLE=N runs N + 1 trims
# BANDS=1,2,3 picks for band group 1 from the readings at each band's LO. The simulated readings
# come from the band_group testbench.
BAND_GROUP := 1$(comma)2$(comma)3

.PHONY: trim
trim:
ifdef BANDS
ifdef READINGS
	$(PYTHON) -m dayring.trim --bands $(BANDS) $(READINGS)
else
	$(if $(filter-out $(BAND_GROUP),$(BANDS)),$(error the simulated band-group trim reads BANDS=$(BAND_GROUP)))
ifdef SAMPLE
	signoff sim signoff/dayring.toml band_group --corner $(CORNER) -j 2 \
		--samples $(if $(filter 1,$(SAMPLE)),2,$(SAMPLE)) --out build/trim/bands_$(CORNER)_samples
	$(PYTHON) -m dayring.trim --bands $(BANDS) --table \
		build/trim/bands_$(CORNER)_samples/spec/band_group/$(CORNER)_sample_$(SAMPLE)/readings.txt
else
	signoff sim signoff/dayring.toml band_group --corner $(CORNER) --out build/trim/bands_$(CORNER)
	$(PYTHON) -m dayring.trim --bands $(BANDS) --table \
		build/trim/bands_$(CORNER)/spec/band_group/$(CORNER)/readings.txt
endif
endif
else ifdef READINGS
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
trim-mismatch: extracted
	-signoff sim signoff/dayring.toml leakage --corner typ -j $(MISMATCH_JOBS) --samples $(MISMATCH_SAMPLES) \
		--seed $(MISMATCH_SEED) --out $(MISMATCH_DIR)/leakage
	signoff sim signoff/dayring.toml trim_record --corner typ -j $(MISMATCH_JOBS) --samples $(MISMATCH_SAMPLES) \
		--seed $(MISMATCH_SEED) --out $(MISMATCH_DIR)/record
	$(PYTHON) -m dayring.trimrecord --table $(MISMATCH_DIR)/record/spec/trim_record \
		--leakage $(MISMATCH_DIR)/leakage/spec/leakage > $(MISMATCH_DIR)/table.md
	cat $(MISMATCH_DIR)/table.md

# long transistor records, outside CI: each run leaves its command, commit, date, times and exit
# status in RECORDS_DIR/NAME.run, and the tables step writes doc/records/*.csv from the run folders
# A record that fails is let pass so that the others still run. The tables step then names it and
# exits 1.
RECORDS_DIR := build/records
RECORDS_JOBS ?= 4
RECORD_CORNERS := typ slow_hot slow_cold fast_cold
ALL_CORNERS := typ$(comma)slow_hot$(comma)slow_cold$(comma)fast_cold
SIM := signoff sim signoff/dayring.toml

# $(1) record name, $(2) command
define timed_run
	@mkdir -p $(RECORDS_DIR)
	@set +e; run=$(RECORDS_DIR)/$(1).run; \
	{ echo "command $(strip $(2))"; \
	  echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with local changes')"; \
	  echo "date $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; } > $$run; \
	echo "$(strip $(2))"; \
	/usr/bin/time -o $$run.time -f 'wall_s %e\nuser_s %U\nsystem_s %S' $(2); status=$$?; \
	grep -E '^(wall|user|system)_s ' $$run.time >> $$run; rm -f $$run.time; \
	echo "exit $$status" >> $$run; echo "$(1): exit $$status"; exit $$status
endef

.PHONY: records records-s11 records-band-loss records-iip3 records-model records-compression records-noise records-tables
records: extracted
	-$(MAKE) --no-print-directory records-s11
	-$(MAKE) --no-print-directory records-band-loss
	-$(MAKE) --no-print-directory records-iip3
	-$(MAKE) --no-print-directory records-model
	-$(MAKE) --no-print-directory records-compression
	-$(MAKE) --no-print-directory records-noise
	$(MAKE) --no-print-directory records-tables

# band S11 at every code and the trim pick, at every corner
records-s11:
	$(call timed_run,s11,$(SIM) trim_record --corner $(ALL_CORNERS) \
		-j $(RECORDS_JOBS) --out $(RECORDS_DIR)/s11)

# conversion loss of both sidebands at the trimmed code, at typ and at the corner of worst loss
records-band-loss:
	$(call timed_run,band_loss,$(SIM) band_loss --corner typ$(comma)slow_hot -j 2 \
		--out $(RECORDS_DIR)/band_loss)

# two tones at two levels at TRIM = 4, at typ and the corners of lowest P1dB and worst loss
records-iip3:
	$(call timed_run,iip3,$(SIM) two_tone --corner typ$(comma)slow_cold$(comma)slow_hot \
		--at tone_dbm=-20$(comma)-10 -j $(RECORDS_JOBS) --out $(RECORDS_DIR)/iip3)

# the model testbench at the corners of the two-tone record, for the model's IIP3 beside it
records-model:
	$(call timed_run,model,$(SIM) model --corner typ$(comma)slow_cold$(comma)slow_hot \
		-j $(RECORDS_JOBS) --out $(RECORDS_DIR)/model)

records-compression:
	$(call timed_run,compression,$(SIM) compression --corner slow_cold \
		--out $(RECORDS_DIR)/compression)

# noise estimate at the code that the S11 record picked at each corner
records-noise:
	@for corner in $(RECORD_CORNERS); do \
		code=$$($(PYTHON) -m dayring.recordtables code $(RECORDS_DIR)/s11 $$corner) || exit 1; \
		$(MAKE) --no-print-directory records-noise-one NOISE_CORNER=$$corner NOISE_CODE=$$code || exit 1; \
	done

.PHONY: records-noise-one
records-noise-one:
	$(call timed_run,noise_$(NOISE_CORNER),$(SIM) noise --corner $(NOISE_CORNER) \
		--at trim_code=$(NOISE_CODE) --out $(RECORDS_DIR)/noise/$(NOISE_CORNER))

records-tables:
	$(PYTHON) -m dayring.recordtables tables $(RECORDS_DIR) doc/records > $(RECORDS_DIR)/tables.rst
	@echo "tables in $(RECORDS_DIR)/tables.rst, CSV files in doc/records"

# I/Q pair records, outside CI: nominal at every corner, 30 fixed-seed mismatch samples at typ
# (the first 8 are the samples of the iq_irr_mismatch row) and both RF ports on one node
IQ_SAMPLES ?= 30

.PHONY: iq-records iq-corners iq-mismatch iq-shared
iq-records: extracted
	-$(MAKE) --no-print-directory iq-corners
	-$(MAKE) --no-print-directory iq-mismatch
	-$(MAKE) --no-print-directory iq-shared
	$(PYTHON) -m dayring.recordtables tables $(RECORDS_DIR) doc/records --pair > $(RECORDS_DIR)/iq_tables.rst
	@echo "tables in $(RECORDS_DIR)/iq_tables.rst, CSV files in doc/records"

iq-corners:
	$(call timed_run,iq_corners,$(SIM) iq --corner $(ALL_CORNERS) --samples 0 \
		-j $(RECORDS_JOBS) --out $(RECORDS_DIR)/iq_corners)

iq-mismatch:
	$(call timed_run,iq_mismatch,$(SIM) iq --corner typ --samples $(IQ_SAMPLES) \
		-j $(RECORDS_JOBS) --out $(RECORDS_DIR)/iq_mismatch)

iq-shared:
	$(call timed_run,iq_shared,$(SIM) iq_shared --corner typ \
		--out $(RECORDS_DIR)/iq_shared)

# I/Q down-converter records, outside CI: nominal at every corner in each band, 30 fixed-seed
# mismatch samples at typ in band #3 (the first 8 are the samples of the iqrx_irr_mismatch row)
# and EN low at every corner
IQRX_SAMPLES ?= 30
IQRX_LOS := 3.432e9$(comma)3.96e9$(comma)4.488e9

.PHONY: iqrx-records iqrx-corners iqrx-mismatch iqrx-off
iqrx-records: extracted
	-$(MAKE) --no-print-directory iqrx-corners
	-$(MAKE) --no-print-directory iqrx-mismatch
	-$(MAKE) --no-print-directory iqrx-off
	$(PYTHON) -m dayring.recordtables tables $(RECORDS_DIR) doc/records --iqrx > $(RECORDS_DIR)/iqrx_tables.rst
	@echo "tables in $(RECORDS_DIR)/iqrx_tables.rst, CSV files in doc/records"

iqrx-corners:
	$(call timed_run,iqrx_corners,$(SIM) iqrx --corner $(ALL_CORNERS) --samples 0 --at flo=$(IQRX_LOS) \
		-j $(RECORDS_JOBS) --out $(RECORDS_DIR)/iqrx_corners)

iqrx-mismatch:
	$(call timed_run,iqrx_mismatch,$(SIM) iqrx --corner typ --at flo=4.488e9 --samples $(IQRX_SAMPLES) \
		-j $(RECORDS_JOBS) --out $(RECORDS_DIR)/iqrx_mismatch)

iqrx-off:
	$(call timed_run,iqrx_off,$(SIM) iqrx_off --corner $(ALL_CORNERS) \
		-j $(RECORDS_JOBS) --out $(RECORDS_DIR)/iqrx_off)

# conversion loss over band group 1 at the band-group code, outside CI: the readings and pick of
# the band_group testbench, then every band tone with its own band's LO, at typ and slow_hot
.PHONY: records-band-group-loss band-group-loss-run
records-band-group-loss: extracted
	-$(MAKE) --no-print-directory band-group-loss-run
	$(PYTHON) -m dayring.recordtables tables $(RECORDS_DIR) doc/records --band-group \
		> $(RECORDS_DIR)/band_group_loss_tables.rst
	cat $(RECORDS_DIR)/band_group_loss_tables.rst

band-group-loss-run:
	$(call timed_run,band_group_loss,$(SIM) band_group_loss --corner typ$(comma)slow_hot -j 2 \
		--out $(RECORDS_DIR)/band_group_loss)

# band hop record, outside CI: the LO hops from band #1 to band #3 and back at eight LO phases,
# at typ and slow_hot
HOP_PHASES := 0$(comma)45$(comma)90$(comma)135$(comma)180$(comma)225$(comma)270$(comma)315

.PHONY: hop hop-run
hop: extracted
	-$(MAKE) --no-print-directory hop-run
	$(PYTHON) -m dayring.recordtables tables $(RECORDS_DIR) doc/records --hop > $(RECORDS_DIR)/hop_tables.rst
	cat $(RECORDS_DIR)/hop_tables.rst

hop-run:
	$(call timed_run,hop,$(SIM) hop --corner typ$(comma)slow_hot --at hop_phase=$(HOP_PHASES) \
		-j 2 --out $(RECORDS_DIR)/hop)

# drawn cells: Magic draws each from the kit's generators, KLayout adds the EXTBlock that Magic
# leaves off rppd. Leaves come first, because the macro reads their GDS as instances, and the
# macro comes before the I/Q pair, which reads its GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := dayring_core dayring_lobias dayring_lochain dayring_ifnet dayring_ppf dayring_loamp
RPPD_CELLS := dayring_core dayring_lobias dayring_ifnet dayring_ppf dayring_loamp
DRAWN := $(LEAVES) dayring dayring_iq dayring_iqrx

layout:
	mkdir -p build/layout
	@set -e; for cell in $(DRAWN); do \
		echo "magic layout/$$cell.tcl"; \
		rm -f build/layout/$$cell.gds build/layout/$${cell}_magic.gds; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1 \
			|| { tail -20 build/layout/$$cell.log; exit 1; }; \
		if echo " $(RPPD_CELLS) " | grep -q " $$cell "; then \
			$(PYTHON) layout/extblock.py build/layout/$${cell}_magic.gds build/layout/$$cell.gds; \
		else \
			cp build/layout/$${cell}_magic.gds build/layout/$$cell.gds; \
		fi; \
	done
	$(PYTHON) layout/lvsref.py spice/dayring.spice build/layout/dayring_lvs.spice
	$(PYTHON) layout/lvsref.py spice/dayring_lobuf.spice build/layout/dayring_lobuf_lvs.spice
	$(PYTHON) layout/lvsref.py spice/dayring_iq.spice build/layout/dayring_iq_lvs.spice
	$(PYTHON) layout/lvsref.py spice/dayring_iqrx.spice build/layout/dayring_iqrx_lvs.spice

# supply ripple through 1 nH and 0.5 ohm, with and without the decoupling cmim
ripple: extracted
	signoff sim signoff/dayring.toml ripple --corner slow_hot --out build/ripple

# netlists that the models configuration and the upper levels' configurations simulate: Magic's
# extraction (through each cell's own configuration) with the fingers of each transistor folded
# into one line with m at the finger's width, which the kit's model evaluates several times
# faster than one device a finger and with the same gate and junction capacitance
FINGER_CELLS := dayring_core dayring_lobias dayring_lochain dayring_loamp

# The pair's configuration names its merged netlist in the extracted key, and signoff extract would
# hand that file back, so the empty merged_netlist takes the key away for this step.
extracted: layout
	@set -e; for cell in $(FINGER_CELLS); do \
		signoff extract signoff/$$cell.toml $$cell; \
		$(PYTHON) -m layout.fingers build/extracted/$$cell.spice build/extracted/$$cell.fingers.spice; \
	done
	signoff extract signoff/dayring_iq.toml dayring_iq -D merged_netlist=
	$(PYTHON) -m layout.fingers build/extracted/dayring_iq.spice build/extracted/dayring_iq.fingers.spice
	signoff extract signoff/dayring_iqrx.toml dayring_iqrx -D merged_netlist=
	$(PYTHON) -m layout.fingers build/extracted/dayring_iqrx.spice build/extracted/dayring_iqrx.fingers.spice

# capacitance of the macro's top-level routes, for the estimates in spice/dayring.spice
route-caps: layout
	rm -rf build/routecaps
	mkdir -p build/routecaps
	cd build/routecaps && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/routecaps.tcl </dev/null >magic.log 2>&1
	$(PYTHON) layout/routecaps.py build/routecaps/dayring.ext

# capacitance of the I/Q pair's own IF routes, for the estimates in spice/dayring_iq.spice
iq-route-caps: layout
	rm -rf build/routecaps_iq
	mkdir -p build/routecaps_iq
	cd build/routecaps_iq && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/routecaps_iq.tcl </dev/null >magic.log 2>&1
	$(PYTHON) layout/routecaps.py build/routecaps_iq/dayring_iq.ext IFIP IFIN IFQP IFQN

# capacitance of the down-converter's four LO routes from its own wiring, for the estimate in
# spice/dayring_iqrx.spice, then the coupling between them in the flat extraction
iqrx-route-caps: extracted
	rm -rf build/routecaps_iqrx
	mkdir -p build/routecaps_iqrx
	cd build/routecaps_iqrx && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/routecaps_iqrx.tcl </dev/null >magic.log 2>&1
	$(PYTHON) layout/routecaps.py build/routecaps_iqrx/dayring_iqrx.ext AMP_IP AMP_QP AMP_IN AMP_QN
	$(PYTHON) layout/coupling.py build/extracted/dayring_iqrx.spice amp_ip amp_qp amp_in amp_qn

# pictures of the drawn core, the macro, the I/Q pair and the down-converter for the documents
layout-png: layout
	$(PYTHON) layout/picture.py build/layout/dayring_core.gds doc/layout_core.png
	$(PYTHON) layout/picture.py build/layout/dayring.gds doc/layout_macro.png --width 1200 --top-labels --text-um 2.5
	$(PYTHON) layout/picture.py build/layout/dayring_iq.gds doc/layout_iq.png --width 700 --top-labels --text-um 4
	$(PYTHON) layout/picture.py build/layout/dayring_iqrx.gds doc/layout_iqrx.png --width 800 --top-labels --text-um 5

# datasheet plots, outside make check: the start-up from its own run, the rest from the records
DATASHEET_DIR := build/datasheet
RECORDS := doc/records

plots: plot-startup plot-records plot-iq plot-iqrx

plot-startup: extracted
	signoff sim signoff/dayring.toml startup --corner typ --out $(DATASHEET_DIR)/startup
	$(PYTHON) doc/plots/startup.py $(DATASHEET_DIR)/startup/spec/startup/typ doc/startup_en.png

plot-records:
	$(PYTHON) doc/plots/s11.py $(RECORDS)/s11_band.csv doc/s11_trim.png
	$(PYTHON) doc/plots/loss.py $(RECORDS)/band_loss.csv doc/band_loss.png
	$(PYTHON) doc/plots/band_group_loss.py $(RECORDS)/band_group_loss.csv doc/band_group_loss.png
	$(PYTHON) doc/plots/compression.py $(RECORDS)/compression.csv doc/compression.png

plot-iq:
	$(PYTHON) doc/plots/iq.py $(RECORDS)/iq_corners.csv $(RECORDS)/iq_mismatch.csv doc/iq_irr.png

plot-iqrx:
	$(PYTHON) doc/plots/iqrx.py $(RECORDS)/iqrx_corners.csv $(RECORDS)/iqrx_mismatch.csv doc/iqrx_irr.png

# own measurement of LU.b and the wide-metal spacing rules, on the whole macro, the I/Q pair and
# the down-converter
rules: layout
	$(PYTHON) -m dayring.rules build/layout/dayring.gds
	$(PYTHON) -m dayring.rules build/layout/dayring_iq.gds
	$(PYTHON) -m dayring.rules build/layout/dayring_iqrx.gds

test:
	$(PYTHON) -m pytest -q tests

# The whole mixer's rows hold most of the CPU time, so the other configurations run beside it on
# two cores and fill the cores that its last long testbenches leave idle. Each log is printed
# whole once every run has ended, and any run that fails fails the target.
SIGNOFF_LOGS := build/signoff_logs
MAIN_CONFIG := signoff/dayring.toml

signoff:
	@mkdir -p $(SIGNOFF_LOGS); status=0; \
	signoff run -j 8 $(MAIN_CONFIG) > $(SIGNOFF_LOGS)/dayring.log 2>&1 & main=$$!; \
	for config in $(filter-out $(MAIN_CONFIG),$(SIGNOFF_CONFIGS)); do \
		signoff run -j 2 $$config > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$main || status=1; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Minutes of each row's runs from the run folders that signoff run left, for the README
run-minutes:
	$(PYTHON) -m dayring.runtimes build/signoff $(SIGNOFF_CONFIGS)

check: rules extracted test pending signoff run-minutes

clean:
	rm -rf build .pytest_cache
