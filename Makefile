PYTHON ?= python3
JOBS ?= 8
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES = $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS = $(LEAVES:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run build test pytest signoff pending tools crossings dc-sweep layout extracted layout-plot model decim flow
.PHONY: model-sweep decim-plot sinc3-layout-plot clean

all: run

tools:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { echo "error: PDK_ROOT must name the folder that holds sky130A" >&2; exit 1; }
	@test -n "$(FLOW_HOME)" && test -d "$(FLOW_HOME)" || { echo "error: FLOW_HOME must name OpenROAD-flow-scripts' flow folder" >&2; exit 1; }
	@for tool in xschem ngspice magic iverilog vvp yosys openroad signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; done

build: tools $(NETLISTS)

# xschem needs its user folder, which an empty HOME lacks
# a parent netlist carries copies of its children, so any schematic remakes them all
build/xschem/%.spice: design/%.sch $(wildcard design/*.sch design/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@test -s $@

run: build extracted
	signoff sim signoff/caelum.toml dc --corner tt --samples 0

# each block's shortest bench at the crossings of crossings/crossings.toml, outside CI;
# the table lands in build/crossings/spec/table.md
CROSSINGS = ff_hot_lv,ff_cold,ff_cold_lv,ss_cold_hv,ss_cold_plow,ss_hot_plow,ff_cold_phigh,ff_hot_phigh
CROSSING_BENCHES = ota_dc loop noise settle clocks switches bias cmfb comp startup dc
crossings: build extracted
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  -j $(JOBS) --out build/crossings
	@cat build/crossings/spec/table.md

# dc transfer over the stable range, both signs of each level, outside CI;
# the table lands in build/dc_sweep/spec/table.md
DC_LEVELS = 0.0071,0.0233,0.0619,0.1237,0.1873,0.2121
dc-sweep: build extracted
	signoff sim signoff/caelum.toml dc --corner tt,ss_hot,ff_hot --samples 0 --at vdc=$(DC_LEVELS) \
	  -j $(JOBS) --out build/dc_sweep
	@cat build/dc_sweep/spec/table.md

# the loop model's Icarus testbench: vvp build/model/caelum_tb +params=P +input=I +out=O
MODEL = build/model/caelum_tb
model: $(MODEL)
$(MODEL): model/caelum_model.sv model/caelum_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

# the model at each sign-off corner, its parameters from that corner's block runs: SNDR against level
# and tone frequency, and recovery from overload, outside CI (build/model_sweep/spec/table.md)
model-sweep: build extracted
	signoff sim sweeps/model.toml model_sweep --corner tt,ss_cold,ss_hot,ff_hot --samples 0 \
	  -j $(JOBS) --out build/model_sweep
	@cat build/model_sweep/spec/table.md

# the decimator's self-checking bench around the model at its nominal parameters, with the reset test
decim:
	$(PYTHON) -m meas.decim

decim-plot: decim
	$(PYTHON) doc/sinc3_plot.py

# the decimator through the stock OpenROAD flow, sky130hd, 2 cores
flow:
	$(PYTHON) -m flow.run

sinc3-layout-plot:
	$(PYTHON_EXE) doc/layout_plot.py build/flow/results/sky130hd/caelum_sinc3/base/6_final.gds caelum_sinc3 doc/sinc3_layout.png 500

pytest:
	$(PYTHON) -m pytest -q -n 4 tests

signoff: build extracted
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending: figures not met and parts not built"
	@cat signoff/pending

test: build pytest signoff pending

# the drawn core: one Magic script draws ota, int1_array and their parent int1_core into
# build/layout/int1_core.gds
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/int1_core.tcl </dev/null
	@test -s build/layout/int1_core.gds

# their extracted netlists, fingers merged, are what the modulator's benches simulate
# lvs drops shorted dummies, so the leaves' dummy counts are held to their schematics here
extracted: build layout
	signoff extract signoff/int1_core.toml int1_core ota int1_array --to build/extracted --out build/signoff/extract
	for cell in int1_core ota int1_array; do $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done
	for cell in ota int1_array; do $(PYTHON) layout/dummies.py build/xschem/$$cell.spice build/extracted/$$cell.spice || exit 1; done

# PYTHON_EXE is a Python with the klayout module
layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py build/layout/int1_core.gds int1_core doc/layout.png

clean:
	rm -rf build
