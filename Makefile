# GISOD build: netlists every xschem leaf cell into build/xschem
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlists netlist-compare schematic-png xvfb plots python test run signoff layout extract layout-png offset-record model hd3-sweep logic logic-png logic-settling flow clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder even when HOME is empty
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@test -s $@

# NETLIST COMPARISON
# A redrawn schematic must netlist to the same devices as at REF (the branch point by default)
REF ?= $(shell git merge-base HEAD main)
CELLS := $(patsubst xschem/%.sch,%,$(SCHEMATICS))

netlist-compare: netlists tools/compare_netlists.py
	@rm -rf build/xschem_ref && mkdir -p build/xschem_ref/sch $(HOME)/.xschem
	@for cell in $(CELLS); do \
	  if ! git cat-file -e $(REF):xschem/$$cell.sch 2>/dev/null; then \
	    echo "$$cell: new since $(REF), no earlier netlist to compare"; continue; fi; \
	  git show $(REF):xschem/$$cell.sch > build/xschem_ref/sch/$$cell.sch || exit 1; \
	  xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem_ref -N $$cell.spice build/xschem_ref/sch/$$cell.sch || exit 1; \
	  test -s build/xschem_ref/$$cell.spice || exit 1; \
	  echo $$cell >> build/xschem_ref/cells; \
	done
	$(PYTHON) tools/compare_netlists.py build/xschem_ref build/xschem --cells $$(cat build/xschem_ref/cells)

# SCHEMATIC IMAGES
# xschem draws each sheet on a virtual display, then ImageMagick trims the margin
SCHEMATIC_PNGS := $(patsubst xschem/%.sch,doc/schematics/%.png,$(SCHEMATICS))

schematic-png: $(SCHEMATIC_PNGS)

# xschem needs an X display to draw, so Debian's virtual one is installed when missing
xvfb:
	@command -v xvfb-run > /dev/null || (apt-get update -qq && apt-get install -y -qq xvfb xauth)

doc/schematics/%.png: xschem/%.sch tools/schematic_png.tcl | xvfb
	@mkdir -p doc/schematics build/schematics/home/.xschem && rm -f build/schematics/$*.png
	HOME=$(CURDIR)/build/schematics/home xvfb-run -a -s "-screen 0 2400x1600x24" xschem -q --rcfile $(XSCHEMRC) \
	  --tcl 'set dark_colorscheme 0' --script tools/schematic_png.tcl $< > build/schematics/$*.log 2>&1 < /dev/null
	@test -s build/schematics/$*.png || (cat build/schematics/$*.log; false)
	magick build/schematics/$*.png -trim -bordercolor white -border 20 -resize '1800x1800>' -colors 64 -strip PNG8:$@

# DATASHEET PLOTS
# The offset samples are read from a finished run folder (OFFSET_RUN=build/signoff/NAME), because
# 20 whole-driver runs at each corner cost too much for a plot
OFFSET_RUN ?=
OFFSET_SOURCE ?=

plots: netlists layout extract
	$(PYTHON) -m pip install --quiet numpy matplotlib
	$(PYTHON) tools/plots.py $(if $(OFFSET_RUN),--offset-run $(OFFSET_RUN)) $(if $(OFFSET_SOURCE),--offset-source "$(OFFSET_SOURCE)")

# LAYOUT
# Magic runs headless from the kit's own startup file, with a scratch HOME
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/gisod_*.tcl))
PYTHON_EXE ?= python3

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout/home
	HOME=$(CURDIR)/build/layout/home magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@! grep -q "^Error\|Error parsing" build/layout/$*.log || (grep "Error" build/layout/$*.log; false)
	@test -s $@

# EXTRACTION
# Magic's flat capacitance extraction of each drawn cell, with its parallel fingers merged into one
# instance each, is the netlist that the whole-driver benches simulate
EXTRACTED := $(patsubst layout/%.tcl,build/extracted_merged/%.spice,$(wildcard layout/gisod_*.tcl))

extract: $(EXTRACTED)

build/extracted_merged/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl tools/merge_fingers.py
	@mkdir -p build/extracted_merged/$*
	cp build/layout/$*.gds build/extracted_merged/$*/
	cd build/extracted_merged/$* && CELL=$* HOME=$(CURDIR)/build/layout/home magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1 < /dev/null
	@grep -q "^EXTRACTED $*$$" build/extracted_merged/$*/extract.log || (tail build/extracted_merged/$*/extract.log; false)
	$(PYTHON) tools/merge_fingers.py build/extracted_merged/$*/$*.flat.spice build/xschem/$*.spice $@

# MODEL
# OpenVAF compiles the Verilog-A half for ngspice's OSDI interface
model: build/model/gisod_half.osdi

build/model/gisod_half.osdi: model/gisod_half.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# Model HD3 from 35 to 150 kHz at the three corners, from a fresh characterisation at each,
# into doc/hd3_sweep.md and doc/hd3_sweep.png
hd3-sweep: netlists layout extract model
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/hd3_sweep.py

# LOGIC
# The sequencer's bench compiles the RTL and the model afresh in its own run folder
logic:
	$(PYTHON) tools/logic_bench.py

# The model's start-up from its first enable, which the READY count covers
logic-settling: model
	$(PYTHON) tools/logic_settling.py

# The whole 50 MHz run, from the first precharge to the last burst (10.13 ms)
logic-png: logic
	$(PYTHON) tools/plot_logic.py build/logic/run/logic_50mhz.raw doc/sequencer_burst.png 0 10130

# The stock OpenROAD flow on gisod_seq; its own lvs target fails as installed and is not made
FLOW_REPORT := build/flow/reports/sky130hd/gisod_seq/base/6_drc.lyrdb

flow: $(FLOW_REPORT)

$(FLOW_REPORT): rtl/gisod_seq.sv flow/config.mk flow/constraint.sdc flow/run.sh
	flow/run.sh

layout-png: build/layout/gisod_comp.gds build/layout/gisod_bias.gds build/layout/gisod_drv.gds
	$(PYTHON_EXE) layout/plot.py build/layout/gisod_comp.gds doc/gisod_comp_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/gisod_bias.gds doc/gisod_bias_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/gisod_drv.gds doc/gisod_drv_layout.png

python:
	$(PYTHON) -m pip install --quiet numpy scipy pytest

test: python
	$(PYTHON) -m pytest -q tests

# The benches simulate the drawn cells from their merged extractions, so both targets build them
run: netlists extract python
	signoff sim signoff/gisod.toml tone --corner tt

signoff: netlists extract model flow python
	signoff run signoff/core.toml
	signoff run signoff/crossed.toml
	signoff run signoff/gisod.toml

# 200 mismatch samples of the op-amp and divider benches at each corner, into doc/offset_record.md
offset-record: netlists
	$(PYTHON) tools/offset_record.py $(if $(REPORT),--report $(REPORT)) $(if $(REPORT_NAME),--report-name "$(REPORT_NAME)")

clean:
	rm -rf build
