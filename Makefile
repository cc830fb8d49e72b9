# Sequencer synthesis and the project's script tests

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
RTL_DIR := build/rtl

# The default goal belongs to the top-level build; targets below are named.
.PHONY: all rtl test
all:

rtl: $(RTL_DIR)/sequencer.spice

# abc writes its scratch files under TMPDIR
$(RTL_DIR)/sequencer.v: rtl/sequencer.sv scripts/synth.tcl
	mkdir -p $(RTL_DIR)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT_DIR=$(RTL_DIR) yosys -q -l $(RTL_DIR)/synth.log -c scripts/synth.tcl

$(RTL_DIR)/sequencer.spice: $(RTL_DIR)/sequencer.v scripts/netlist.py
	python3 scripts/netlist.py $< $(CELL_SPICE) $@ --top sequencer

test:
	python3 -m unittest discover -s tests -p 'test_*.py' -v
