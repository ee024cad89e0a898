PYTHON ?= python3
JOBS ?= 8
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES = $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS = $(LEAVES:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run build test pytest signoff pending tools crossings dc-sweep layout extracted layout-plot clean

all: run

tools:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" || { echo "error: PDK_ROOT must name the folder that holds sky130A" >&2; exit 1; }
	@for tool in xschem ngspice magic signoff $(PYTHON); do \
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

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build extracted
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending: figures not met and parts not built"
	@cat signoff/pending

test: build pytest signoff pending

# the drawn core: one Magic script draws ota and int1_core into build/layout/int1_core.gds
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/int1_core.tcl </dev/null
	@test -s build/layout/int1_core.gds

# their extracted netlists, fingers merged, are what the modulator's benches simulate
extracted: build layout
	signoff extract signoff/int1_core.toml int1_core ota --to build/extracted --out build/signoff/extract
	for cell in int1_core ota; do $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# PYTHON_EXE is a Python with the klayout module
layout-plot: layout
	$(PYTHON_EXE) docs/layout_plot.py build/layout/int1_core.gds int1_core docs/layout.png

clean:
	rm -rf build
