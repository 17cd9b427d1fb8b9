package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts merge.tcl]

set header ".subckt cell a b c VDD VSS"

test merge-swapped {a device with drain and source swapped joins its twin, areas by side} -body {
    merge::netlist [join [list $header \
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=1" \
        "X1 b g a VSS sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=3 ps=6 w=2 l=1" \
        ".ends"] \n]
} -result [join [list $header \
    "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=2 pd=5 as=4 ps=10 w=2 l=1 mult=2 m=2" \
    ".ends"] \n]

test merge-apart {other gate, length or model stays apart} -body {
    set text [join [list $header \
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1" \
        "X1 a c b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1" \
        "X2 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=2" \
        "X3 a g b VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=1" \
        "X4 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1" \
        ".ends"] \n]
    llength [lsearch -all [split [merge::netlist $text] \n] X*]
} -result 4

test merge-others {capacitors and other lines pass through in place} -body {
    merge::netlist [join [list $header \
        "X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" \
        "C0 a VSS 1.5f" \
        ".ends"] \n]
} -result [join [list $header "X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" "C0 a VSS 1.5f" ".ends"] \n]

test merge-suffix {scale suffixes are read as numbers} -body {
    merge::netlist [join [list $header \
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=1.5k w=2 l=1" \
        "X1 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=500 w=2 l=1" \
        ".ends"] \n]
} -result [join [list $header \
    "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=1000 w=2 l=1 mult=2 m=2" \
    ".ends"] \n]

test merge-garbled {a parameter that is no number fails} -body {
    merge::netlist [join [list $header \
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=x as=1 ps=4 w=2 l=1" ".ends"] \n]
} -returnCodes error -match glob -result {*unparsed parameter*}

test merge-multiplied {a device that already has m fails} -body {
    merge::netlist [join [list $header \
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1 m=2" ".ends"] \n]
} -returnCodes error -match glob -result {*already has m}

test merge-mult {a device that already has mult fails} -body {
    merge::netlist [join [list $header \
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1 mult=2" ".ends"] \n]
} -returnCodes error -match glob -result {*already has mult}

test merge-open {a subcircuit with no end fails} -body {
    merge::netlist [join [list $header \
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1"] \n]
} -returnCodes error -result {merge: no .ends}

test merge-missing {a missing netlist fails the command} -body {
    exec tclsh [file join [file dirname [file normalize [info script]]] .. scripts merge.tcl] \
        nowhere.spice [makeFile {} merged.spice]
} -returnCodes error -match glob -result {*no netlist at nowhere.spice*}

cleanupTests
