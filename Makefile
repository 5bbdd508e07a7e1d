# wellsizer and the IR-UWB pulse generator on IHP SG13G2

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export WELLSIZER_JOBS ?= 2

WELLSIZER := tclsh wellsizer/wellsizer
BLOCK := blocks/pulsegen

# Where the sizes and views are written. `make` writes them into the block,
# where they are committed. The sign-off build writes them into build/fresh
# and leaves the committed files alone, so that signoff compares the two.
OUT := $(BLOCK)
SIZES := $(OUT)
WORK := build/wellsizer/pulsegen
FRESH := build/fresh

CORE_SCH := build/pulsegen/pulsegen_core.spice
CORE_GDS := build/layout/pulsegen_core.gds
CORE_PEX := build/pex/pulsegen_core.spice
CORE_BENCH := build/bench/core_pulse
SPIKE_BENCH := build/bench/spike
PULSE_BENCH := build/bench/pulse

# `make redraw` clears this to remake the views from the committed sizes
SIZING := size

.PHONY: all size views layout extract redraw bench test unit signoff clean

all: extract
	$(run_benches)

size:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(WELLSIZER) size pulsegen -out $(OUT) -work $(WORK)

views: $(SIZING)
	mkdir -p $(OUT)
	python3 $(BLOCK)/pulsegen_spike_draw.py $(OUT)/pulsegen_spike_template.sch
	$(WELLSIZER) views pulsegen -sizes $(SIZES) -out $(OUT) -work $(WORK)

layout: views
	mkdir -p build/layout
	klayout -zz -r $(BLOCK)/pulsegen_core_layout.py -rd sizes=$(SIZES)/pulsegen_core.sizes -rd out=$(CORE_GDS)

extract: layout
	mkdir -p build/pex
	tclsh $(BLOCK)/pulsegen_core_pex.tcl $(CORE_GDS) $(CORE_PEX) $(CORE_SCH) $(SIZES)/pulsegen_core.sizes

redraw:
	$(MAKE) extract SIZING=

# The core's pulse bench, the spike bench and the generator's pulse bench at
# the typical corner, on the schematics netlisted from the committed sizes
bench:
	$(MAKE) views SIZING= SIZES=$(BLOCK) OUT=build/views
	$(run_benches)

# One testbench at typical in a run folder of its own: FOLDER, then the deck
# and the models it includes from build/pulsegen
define run_bench
rm -rf $(1)
mkdir -p $(1)
cp $(addprefix build/pulsegen/,$(2)) $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(1)
cd $(1) && ngspice -b $(firstword $(2)) > ngspice.log 2>&1
endef

define run_benches
$(call run_bench,$(CORE_BENCH),pulsegen_core_tb_pulse.spice pulsegen_core_inductor3.lib)
@echo "core_pulse at typical, schematic, TAIL from the stand-in spike:"
@$(WELLSIZER) measure pulse $(CORE_BENCH)
$(call run_bench,$(SPIKE_BENCH),pulsegen_spike_tb_spike.spice)
@echo "spike at typical, schematic, sine clock:"
@$(WELLSIZER) measure spike $(SPIKE_BENCH)
$(call run_bench,$(PULSE_BENCH),pulsegen_tb_pulse.spice pulsegen_core_inductor3.lib)
@echo "pulse at typical, the generator's top cell on its schematic, sine clock,"
@echo "BIASP and BIASN from bench sources in place of phase control:"
@$(WELLSIZER) measure pulse $(PULSE_BENCH)
endef

# A fresh sizing, views, layout and extraction under build/, then the
# sign-off run, whose [[rebuilt]] entries compare the committed files with
# the fresh ones
signoff:
	rm -rf $(FRESH)
	$(MAKE) extract OUT=$(FRESH) WORK=$(FRESH)/runs
	signoff run signoff/pulsegen.toml

# The tests read the fresh sizing that `make signoff` left in build/fresh
unit:
	tclsh wellsizer/tests/all.tcl

test: signoff
	tclsh wellsizer/tests/all.tcl

clean:
	rm -rf build
