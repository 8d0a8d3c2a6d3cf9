# hopbridge build

CONFIG := signoff/hopbridge.toml
CONFIGS := signoff/hb_comparator.toml signoff/hopbridge.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= typical
BENCH ?= bridge

.PHONY: all rtl layout layout-png test check bridge offcentre sim signoff pending clean crossed overdrive datasheet-table plots model-cases model-sweeps

all: rtl

# sequencer for co-simulation, and as kit cells for the power-down bench
rtl: build/rtl/hb_sequencer.vvp build/rtl/hb_sequencer_cells.spice

build/rtl/hb_sequencer.vvp: rtl/hb_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

build/rtl/hb_sequencer_cells.v: rtl/hb_sequencer.sv flow/hb_sequencer/hb_sequencer_cells.tcl
	mkdir -p build/rtl
	SEQ_RTL=$< SEQ_OUT=$@ SEQ_LIB=$(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
		SEQ_LATCH_MAP=$(FLOW_HOME)/platforms/ihp-sg13g2/cells_latch.v TMPDIR=/tmp \
		yosys -q -l build/rtl/hb_sequencer_cells.log -c flow/hb_sequencer/hb_sequencer_cells.tcl

build/rtl/hb_sequencer_cells.spice: build/rtl/hb_sequencer_cells.v hopbridge/cellnet.py
	$(PYTHON) -m hopbridge.cellnet $< $(STDCELL_DIR)/spice/sg13g2_stdcell.spice $@

# drawn comparator and the extracted netlist that the benches simulate
layout: build/gds/hb_comparator.gds build/extracted/hb_comparator_merged.spice

build/gds/hb_comparator.gds: layout/hb_comparator.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/hb_comparator.py $@

# Merge the parallel fingers of Magic's extraction. The configuration names the merged netlist as
# the one to sign off, so Magic's is extracted with that name cleared. signoff extract refuses a
# layout that does not match its schematic, and the build then goes on without a merged netlist:
# lvs reports the mismatch, and no netlist of an older layout is left for the benches.
build/extracted/hb_comparator_merged.spice: build/gds/hb_comparator.gds spice/hb_comparator.spice \
		signoff/hb_comparator.toml hopbridge/merge_fingers.py
	rm -f $@ build/extracted/hb_comparator.spice
	@if signoff extract -D comparator_netlist= --out build/signoff/extract_hb_comparator \
			signoff/hb_comparator.toml hb_comparator; then \
		echo "$(PYTHON) -m hopbridge.merge_fingers build/extracted/hb_comparator.spice $@"; \
		$(PYTHON) -m hopbridge.merge_fingers build/extracted/hb_comparator.spice $@; \
	else \
		echo "hb_comparator: no merged netlist, the layout does not match its schematic"; \
	fi

layout-png: doc/hb_comparator_layout.png

doc/hb_comparator_layout.png: build/gds/hb_comparator.gds layout/hb_comparator_png.py
	$(PYTHON_EXE) layout/hb_comparator_png.py $< $@

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# whole bridge at one corner
bridge: rtl layout
	signoff sim $(CONFIG) bridge --corner $(CORNER)

# whole bridge with the band wholly above zero, not part of CI
offcentre: rtl layout
	signoff sim $(CONFIG) bridge --corner $(CORNER) --at band_top=70m --at band_bottom=10m \
		--out build/signoff/offcentre

# comparator delay against step overdrive at typical, not part of CI
OVERDRIVES := 1m,2m,5m,10m,20m,50m,100m
JOBS ?= 2

# Setting cm_shift to its default replaces the common-mode row's own two values, which would
# otherwise triple the runs. signoff sim exits 1 because the delay rows miss 15 ns below 10 mV of
# overdrive, where they do not apply, so only a higher status stops here. hopbridge/plots.py refuses
# any run that printed no step delays.
overdrive: rtl layout
	@status=0; signoff sim $(CONFIG) comp --corner typical --at cm_shift=0 --at overdrive=$(OVERDRIVES) \
		-j $(JOBS) --out build/signoff/overdrive || status=$$?; \
	echo "make overdrive at commit $$(git describe --always --dirty)" > build/signoff/overdrive.name; \
	test $$status -le 1

# any bench at one corner
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# full sign-off of every configuration
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; signoff run $$config || status=$$?; \
	done; exit $$status

# everything CI runs: build, tests, sign-off, then the open items
check: rtl layout test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build

# block benches at the crossed corners, outside CI
CROSSED_CORNERS := slow_cold_high,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives,skew_sf_cold,skew_fs_cold
CROSSED_BENCHES := sense bias switch driver shifter monitor hold comp kickback noise stability

crossed: rtl layout
	mkdir -p build/crossed
	signoff sim signoff/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 2 \
		--out build/crossed/run | tee build/crossed/crossed.log

# sequencer logic benches, each built from source
.PHONY: seq-bench seq-reset

seq-bench:
	$(PYTHON) -m tests.sequencer.run_bench

seq-reset:
	bash tests/sequencer/run_reset.sh

# results tables of the datasheet and the README, and the plots, from the files of one sign-off run, not part of CI
# RUN_NAME says which run it was, such as RUN_NAME="signoff run on a clean clone of 1a2b3c4".
RUN ?= build/signoff/hopbridge
COMPARATOR_RUN ?= build/signoff/hb_comparator
RUN_NAME ?=
OVERDRIVE_RUN ?= build/signoff/overdrive
OVERDRIVE_NAME ?= $(shell cat $(OVERDRIVE_RUN).name 2>/dev/null)
SWEEPS ?= build/model/sweeps.json
SWEEPS_NAME ?= make model-sweeps
PLOTS ?=

datasheet-table:
	@test -n "$(RUN_NAME)" || { echo "error: set RUN_NAME to the run that made $(RUN)"; exit 2; }
	$(PYTHON) -m hopbridge.datasheet_table --run $(CONFIG) $(RUN) --run signoff/hb_comparator.toml $(COMPARATOR_RUN) \
		--name "$(RUN_NAME)"

plots:
	@test -n "$(RUN_NAME)" || { echo "error: set RUN_NAME to the run that made $(RUN)"; exit 2; }
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m hopbridge.plots --run $(RUN) --name "$(RUN_NAME)" --overdrive $(OVERDRIVE_RUN) \
		--overdrive-name "$(OVERDRIVE_NAME)" --sweeps $(SWEEPS) --sweeps-name "$(SWEEPS_NAME)" $(PLOTS)

# model inputs of one run's model bench, kept as test cases
MODEL_CORNERS := typical slow_cold fast_hot
model-cases:
	mkdir -p tests/cases/model
	for corner in $(MODEL_CORNERS); do \
		cp $(RUN)/spec/model/$$corner/model_inputs.json tests/cases/model/$$corner.json || exit 1; \
	done

# long model records at typical, not part of CI
model-sweeps:
	mkdir -p build/model
	$(PYTHON) -m hopbridge.model_sweeps tests/cases/model/typical.json $(SWEEPS) | tee build/model/sweeps.log
