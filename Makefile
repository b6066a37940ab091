# ELKAR build, tests and sign-off

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONPATH := $(abspath .)

CELLS := dac_seg dac_cascsw dac_unit dac_array dac_bias dac_vcas dac_drv dac8
RING_CELLS := mim_cap_demo poly_res_demo ring_osc
GDS := $(CELLS:%=build/gds/%.gds) $(RING_CELLS:%=build/gds/%.gds)
OSDI := build/osdi/dac8.osdi

.PHONY: all venv build test rtl rules signoff yield sizing stimulus clean

all: venv build signoff

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: venv $(GDS) build/lef/dac8.lef $(OSDI)

build/gds/%.gds: layout/%.py cells/sizing.toml $(wildcard elkar/tech/sky130/*.py) | venv
	$(PY) layout/$*.py

# compile the Verilog-A model of dac8 for ngspice
$(OSDI): views/dac8.va
	@mkdir -p $(@D)
	openvaf views/dac8.va -o $@

# generators that import the primitives or the generators of their parts
build/gds/dac_unit.gds: layout/dac_seg.py layout/dac_cascsw.py
build/gds/dac_array.gds: layout/dac_seg.py layout/dac8_floorplan.py
build/gds/dac8.gds: $(wildcard layout/*.py)
build/gds/dac_unit.gds build/gds/dac_cascsw.gds build/gds/dac_array.gds build/gds/dac_bias.gds build/gds/dac_vcas.gds build/gds/dac8.gds build/gds/poly_res_demo.gds build/gds/ring_osc.gds: $(wildcard elkar/primitives/*.py)

# Write the LEF abstract of the top cell from its GDS
build/lef/dac8.lef: build/gds/dac8.gds cells/dac8.spice elkar/views/lef.py elkar/schematic.py elkar/tech/sky130/layers.py | venv
	$(PY) -m elkar.views.lef build/gds/dac8.gds cells/dac8.spice $@

test: venv rtl
	$(PY) -m pytest tests -q

# Synthesise the DWA selector, then simulate it on each count sequence and compare with the reference
RTL := build/rtl
RTL_SOURCES := rtl/dwa_selector.v rtl/dwa_selector_tb.v

define rtl_case
	vvp -n $(RTL)/dwa_selector_tb.vvp +counts=$(RTL)/$(1)_counts.txt +selections=$(RTL)/$(1)_selections.txt
	$(PY) -m elkar.dem.compare $(RTL)/$(1)_counts.txt $(RTL)/$(1)_selections.txt $(2)
endef

# check -assert passes a latch, so the synthesis also asserts that no latch cell is left. Older Yosys releases
# print the cell count as "Number of cells: N" and newer ones as "N cells", and the awk reads either.
# rtl leaves the venv to test and to you, because a planted fault runs it in a copy whose timestamps can look stale
rtl:
	@mkdir -p $(RTL)
	yosys -q -p "read_verilog rtl/dwa_selector.v; synth -top dwa_selector; check -assert; \
		select -assert-none t:\$$_DLATCH* t:\$$_SR_*; tee -q -o $(RTL)/dwa_selector_stat.txt stat"
	@awk '/Number of cells:/ {print "dwa_selector: " $$NF " cells after synthesis"; exit} \
		/^ *[0-9]+ +cells$$/ {print "dwa_selector: " $$1 " cells after synthesis"; exit}' $(RTL)/dwa_selector_stat.txt
	iverilog -g2005 -Wall -o $(RTL)/dwa_selector_tb.vvp $(RTL_SOURCES)
	$(PY) -m elkar.dem.sequences $(RTL)
	$(call rtl_case,paper)
	$(call rtl_case,random)
	$(call rtl_case,overrange,--clamp)

# Check every built GDS against the ELKAR ring and dummy rule, then the NPC enclosure of its poly contacts
rules:
	$(PY) -m elkar.rules $(wildcard build/gds/*.gds)
	$(PY) -m elkar.npc_rule $(wildcard build/gds/*.gds)

signoff: build
	signoff run signoff/dac.toml
	signoff run signoff/ring.toml

# Run the static bench on 500 samples at every corner in one call, then pool the element sigmas
YIELD_SAMPLES ?= 500
JOBS ?= $(shell nproc)
yield: build
	signoff sim signoff/dac.toml static --corner tt,ss,ff --samples $(YIELD_SAMPLES) -j $(JOBS) --out build/yield
	$(PY) -m elkar.yield_table build/yield/spec/values.csv

# Write the datasheet of dac8 from one sign-off run, naming the commit that the run was made on
.PHONY: datasheet
DATASHEET_RUN ?= build/signoff/dac
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
RUN_COMMAND ?= signoff run signoff/dac.toml
datasheet: venv
	$(PY) -m elkar.views.datasheet --run $(DATASHEET_RUN) --commit "$(RUN_COMMIT)" --command "$(RUN_COMMAND)" \
		--out doc/datasheet.rst

# Rewrite the supply bench's DWA input sequence; a test holds the committed file equal to it
stimulus: venv
	$(PY) -m elkar.dem.supply_stimulus benches/supply_inputs.inc

# Rewrite cells/sizing.toml from fresh Monte Carlo and DC runs
sizing: venv
	$(PY) -m elkar.sizing

clean:
	rm -rf build/gds build/osdi build/lef build/signoff build/extracted build/sizing build/tests build/rtl build/yield
