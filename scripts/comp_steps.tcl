#!/usr/bin/env tclsh
# decisions of the comparator alone under the whole-modulator benches' step control
# (benches/comp_steps.sp): each against the sign of its input, the inputs of 5 mV and more
# apart from those of 1 mV

source [file join [file dirname [file normalize [info script]]] decisions.tcl]

namespace eval comp_steps {
    # the bench's decisions: 80 at each of four input sizes
    variable expected 320
    # inputs at or below this size are counted apart
    variable small 2e-3
}

proc comp_steps::count {path} {
    variable expected
    variable small
    set taken [decisions::taken $path]
    if {[llength $taken] != $expected} {
        error "comp_steps: $path holds [llength $taken] decisions, not $expected"
    }
    set wrong 0
    set wrong_small 0
    foreach pair $taken {
        lassign $pair input decision
        if {$input == 0} {
            error "comp_steps: a decision on an input of zero in $path"
        }
        if {$decision != ($input > 0)} {
            if {abs($input) > $small} {
                incr wrong
            } else {
                incr wrong_small
            }
        }
    }
    return [dict create decisions [llength $taken] wrong_decisions $wrong wrong_decisions_1mv $wrong_small]
}

if {[info exists argv0] && [file tail $argv0] eq "comp_steps.tcl"} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) decisions.txt]
    } else {
        puts stderr "usage: comp_steps.tcl RECORD (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {comp_steps::count $path} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}
