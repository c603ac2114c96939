MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZING := design/mixer.sizing.tcl

.PHONY: all netlist layout views test firstcut-check signoff clean

all: netlist layout

netlist: cells/mixer.spice

cells/mixer.spice: $(SIZING) lib/rocsize/netlist.tcl lib/rocsize/sizing.tcl
	tclsh bin/rocsize netlist $(SIZING) $@

layout: build/gds/mixer.gds

build/gds/mixer.gds: $(SIZING) cells/mixer.spice lib/rocsize/layout.tcl lib/rocsize/netlist.tcl lib/rocsize/resistors.tcl bin/draw-layout.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) bin/draw-layout.tcl </dev/null

# the committed LEF, copied from the one that the layout build writes
views: layout
	mkdir -p views
	cp build/lef/mixer.lef views/mixer.lef

test:
	tclsh tests/all.tcl

firstcut-check:
	tclsh bin/rocsize firstcut-check build/firstcut-check

signoff: netlist layout
	signoff run signoff/mixer.toml

clean:
	rm -rf build
