# hopbridge build

CONFIG := signoff/hopbridge.toml
CONFIGS := signoff/hb_comparator.toml signoff/hopbridge.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= typical
BENCH ?= bridge

.PHONY: all rtl layout layout-png test check bridge offcentre sim signoff pending clean crossed

all: rtl

# sequencer for co-simulation, and as kit cells for the power-down bench
rtl: build/rtl/hb_sequencer.vvp build/rtl/hb_sequencer_cells.spice

build/rtl/hb_sequencer.vvp: rtl/hb_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

build/rtl/hb_sequencer_cells.v: rtl/hb_sequencer.sv tools/hb_sequencer_cells.tcl
	mkdir -p build/rtl
	SEQ_RTL=$< SEQ_OUT=$@ SEQ_LIB=$(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
		SEQ_LATCH_MAP=$(FLOW_HOME)/platforms/ihp-sg13g2/cells_latch.v TMPDIR=/tmp \
		yosys -q -l build/rtl/hb_sequencer_cells.log -c tools/hb_sequencer_cells.tcl

build/rtl/hb_sequencer_cells.spice: build/rtl/hb_sequencer_cells.v hopbridge/cellnet.py
	$(PYTHON) -m hopbridge.cellnet $< $(STDCELL_DIR)/spice/sg13g2_stdcell.spice $@

# drawn comparator
layout: build/gds/hb_comparator.gds

build/gds/hb_comparator.gds: layout/hb_comparator.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/hb_comparator.py $@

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
	signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 2 \
		--out build/crossed/run | tee build/crossed/crossed.log
