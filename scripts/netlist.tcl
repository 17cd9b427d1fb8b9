#!/usr/bin/env tclsh
# netlist every leaf schematic under xschem/ into build/xschem/CELL.spice; a cell that places
# one of the project's own symbols (flop.sym) carries that cell's subcircuit in its netlist

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build xschem]
file mkdir $out

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "netlist: PDK_ROOT is not set"
    exit 1
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
if {![file exists $rcfile]} {
    puts stderr "netlist: no xschemrc at $rcfile"
    exit 1
}

# xschem exits 1 with no netlist where HOME has no .xschem folder
if {[info exists ::env(HOME)]} {
    file mkdir [file join $::env(HOME) .xschem]
}

set failed 0
foreach sch [lsort [glob -directory [file join $root xschem] *.sch]] {
    set cell [file rootname [file tail $sch]]
    set netlist [file join $out $cell.spice]
    file delete -force $netlist
    set status [catch {
        exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[file join $root xschem]" \
            -o $out $sch 2>@1
    } log]
    if {$status || ![file exists $netlist]} {
        puts stderr "netlist: $cell failed\n$log"
        incr failed
        continue
    }
    set fd [open $netlist]
    set text [read $fd]
    close $fd
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $cell has no .subckt line"
        incr failed
        continue
    }
    puts "netlist: $cell"
}
exit [expr {$failed ? 1 : 0}]
