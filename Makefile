# magvoc: synthesis of the sequencer, the sampler layout, the project's tests and the whole-circuit run

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
RTL_DIR := build/rtl
CONFIG := signoff/magvoc.toml
CROSSINGS_JOBS ?= 8

# Every script runs in a virtual environment of its own, because a system python3 (Debian's)
# refuses pip installs into itself
VENV := build/venv
PYTHON := $(VENV)/bin/python3

.PHONY: all setup rtl layout layout-png test signoff crossings plots clean

# whole circuit at tt, V_OC 1.1 V, printing its figures
all: setup rtl
	signoff sim $(CONFIG) system --corner tt --at vdd=1.1 -j 1

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(RTL_DIR)/sequencer.spice

# abc writes its scratch files under TMPDIR
$(RTL_DIR)/sequencer.v: rtl/sequencer.sv scripts/synth.tcl
	mkdir -p $(RTL_DIR)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT_DIR=$(RTL_DIR) yosys -q -l $(RTL_DIR)/synth.log -c scripts/synth.tcl

$(RTL_DIR)/sequencer.spice: $(RTL_DIR)/sequencer.v scripts/netlist.py | $(VENV)/installed
	$(PYTHON) scripts/netlist.py $< $(CELL_SPICE) $@ --top sequencer

# sampler layout from the kit's PCells; the picture in doc/ is committed
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH PDK_ROOT

layout: build/layout/sampler.gds

build/layout/sampler.gds: layout/sampler.py
	klayout -zz -r layout/sampler.py -rd out=$@

layout-png: layout/sampler.py
	klayout -zz -r layout/sampler.py -rd out=build/layout/sampler.gds -rd png=doc/sampler_layout.png

test: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# the datasheet's curves from the last whole signoff run; RUN names that run in each picture
RUN ?= the last signoff run
plots: setup
	$(PYTHON) scripts/plots.py --runs build/signoff/magvoc/spec --label "$(RUN)"

# sequencer testbench and reset test, then the netlist through the OpenROAD flow
.PHONY: logic flow

logic: rtl
	$(PYTHON) verif/logic.py

flow: rtl
	$(PYTHON) scripts/flow.py

# block benches at the corner crossings, outside CI; writes doc/crossings.md
crossings: rtl setup
	$(PYTHON) scripts/crossings.py --jobs $(CROSSINGS_JOBS)

clean:
	rm -rf build
