# wellsizer and the IR-UWB pulse generator on IHP SG13G2

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export WELLSIZER_JOBS ?= 2

WELLSIZER := tclsh wellsizer/wellsizer
BLOCK := blocks/pulsegen
CORE_SIZES := $(BLOCK)/pulsegen_core.sizes
CORE_SCH := build/pulsegen/pulsegen_core.spice
CORE_GDS := build/layout/pulsegen_core.gds
CORE_PEX := build/pex/pulsegen_core.spice
CORE_BENCH := build/bench/core_pulse
SPIKE_BENCH := build/bench/spike

# `make redraw` clears this to remake the views from the committed sizes
SIZING := size

.PHONY: all size views layout extract redraw bench test unit signoff clean

all: extract bench

size:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(WELLSIZER) size pulsegen

views: $(SIZING)
	$(WELLSIZER) views pulsegen

layout: views
	mkdir -p build/layout
	klayout -zz -r $(BLOCK)/pulsegen_core_layout.py -rd sizes=$(CORE_SIZES) -rd out=$(CORE_GDS)

extract: layout
	mkdir -p build/pex
	tclsh $(BLOCK)/pulsegen_core_pex.tcl $(CORE_GDS) $(CORE_PEX) $(CORE_SCH) $(CORE_SIZES)

redraw:
	$(MAKE) extract SIZING=

# the core's pulse bench at the typical corner, on the schematic
bench: views
	rm -rf $(CORE_BENCH)
	mkdir -p $(CORE_BENCH)
	cp build/pulsegen/pulsegen_core_tb_pulse.spice build/pulsegen/pulsegen_core_inductor3.lib $(CORE_BENCH)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(CORE_BENCH)
	cd $(CORE_BENCH) && ngspice -b pulsegen_core_tb_pulse.spice > ngspice.log 2>&1
	@echo "core_pulse at typical, schematic, TAIL from the stand-in spike:"
	@$(WELLSIZER) measure pulse $(CORE_BENCH)
	rm -rf $(SPIKE_BENCH)
	mkdir -p $(SPIKE_BENCH)
	cp build/pulsegen/pulsegen_spike_tb_spike.spice $(SPIKE_BENCH)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SPIKE_BENCH)
	cd $(SPIKE_BENCH) && ngspice -b pulsegen_spike_tb_spike.spice > ngspice.log 2>&1
	@echo "spike at typical, schematic, sine clock:"
	@$(WELLSIZER) measure spike $(SPIKE_BENCH)

signoff: extract
	signoff run signoff/pulsegen.toml

unit:
	tclsh wellsizer/tests/all.tcl

test: signoff
	tclsh wellsizer/tests/all.tcl

clean:
	rm -rf build
