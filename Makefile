# chopmod build and benches; every target runs a Tcl script

CONFIG := signoff/chopmod.toml

.PHONY: all netlist test convert check clean

all: netlist

netlist:
	tclsh scripts/netlist.tcl

test: netlist
	tclsh tests/all.tcl

convert: netlist
	tclsh scripts/convert.tcl $(CONFIG)

check: netlist
	tclsh scripts/check.tcl

clean:
	rm -rf build
