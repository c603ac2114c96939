MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZING := design/mixer.sizing.tcl

.PHONY: all netlist layout resistors views test drawable runner-check firstcut-check signoff datasheet model-check clean

all: netlist layout resistors

netlist: cells/mixer.spice

cells/mixer.spice: $(SIZING) lib/rocsize/netlist.tcl lib/rocsize/sizing.tcl
	tclsh bin/rocsize netlist $(SIZING) $@

layout: build/gds/mixer.gds

build/gds/mixer.gds: $(SIZING) lib/rocsize/layout.tcl lib/rocsize/netlist.tcl lib/rocsize/sizing.tcl lib/rocsize/floorplan.tcl lib/rocsize/guard.tcl bin/draw-layout.tcl bin/check-guard.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) bin/draw-layout.tcl </dev/null
	magic -dnull -noconsole -rcfile $(MAGICRC) bin/check-guard.tcl $@ </dev/null || { rm -f $@; exit 1; }

# Resistor sizes against the schematic, which signoff's LVS leaves out. It
# runs apart from the layout build so that a short in the layout reaches LVS.
resistors: netlist layout
	tclsh bin/rocsize resistors cells/mixer.spice build/extract/mixer.spice

# the committed LEF and floorplan report, copied from those that the layout build writes
views: layout
	mkdir -p views
	cp build/lef/mixer.lef views/mixer.lef
	cp build/floorplan.txt reports/floorplan.txt

test:
	tclsh tests/all.tcl

# the committed sizing drawn at every finger width of the drawable list
drawable:
	tclsh tests/all.tcl -file review_floorplan.test -constraints drawable -match 'review-drawable-*'

# the runner's points against processes of their own, on the extracted cell
runner-check: netlist layout
	tclsh tests/all.tcl -testdir tests/extracted

firstcut-check:
	tclsh bin/rocsize firstcut-check build/firstcut-check

signoff: netlist layout resistors
	signoff run signoff/mixer.toml

# the Verilog-A model against the extracted figures of the last sign-off run,
# and the comparison that the datasheet prints
VALUES ?= build/signoff/mixer/spec/values.csv
MODEL_CHECK ?= build/model/check.csv

model-check:
	tclsh bin/rocsize model-check $(VALUES) -output $(MODEL_CHECK)

# datasheet and its plots from the sign-off run in build/signoff/mixer and the model check of that run
datasheet:
	tclsh bin/rocsize datasheet -model $(MODEL_CHECK) build/signoff/mixer "the sign-off run in build/signoff/mixer at commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf build
