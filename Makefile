# chopmod build and benches; every target runs a Tcl script

CONFIG := signoff/chopmod.toml

PDK_ROOT ?= /opt/pdk

.PHONY: all netlist layout test convert check clean

all: netlist

netlist:
	tclsh scripts/netlist.tcl

layout:
	rm -f build/layout/integ1.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integ1.tcl </dev/null

test: netlist
	tclsh tests/all.tcl

convert: netlist
	tclsh scripts/convert.tcl $(CONFIG)

check: netlist layout
	tclsh scripts/check.tcl

clean:
	rm -rf build
