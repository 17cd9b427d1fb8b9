# chopmod build and benches; every target runs a Tcl script

CONFIG := signoff/chopmod.toml

PDK_ROOT ?= /opt/pdk

.PHONY: all netlist layout extract picture test convert check reference clean

all: netlist

netlist:
	tclsh scripts/netlist.tcl

layout:
	rm -f build/layout/integ1.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integ1.tcl </dev/null

# the extraction with its parallel fingers merged, as LVS does, keeping every capacitor; the
# integ1 configuration simulates it in the check, and benches/extracted.toml runs any bench of
# the whole modulator on it by hand
extract: netlist layout
	rm -f build/extracted/integ1.spice build/extracted/integ1_merged.spice
	signoff extract -D merged= signoff/integ1.toml integ1
	tclsh scripts/merge.tcl build/extracted/integ1.spice build/extracted/integ1_merged.spice

# the picture in doc/ is committed; remake it after a layout change
picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/integ1.gds -rd png=doc/integ1.png \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

test: netlist
	tclsh tests/all.tcl

convert: netlist
	tclsh scripts/convert.tcl $(CONFIG)

check: extract
	tclsh scripts/check.tcl

# outside the check, after a change of the clock generator, a latch or a step setting: the
# convert deck cut at its 64th bit with the benches' step control and with a 0.1 ns limit
reference: netlist
	tclsh scripts/reference.tcl

clean:
	rm -rf build
