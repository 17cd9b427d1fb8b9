#!/usr/bin/env tclsh
# figures of one conversion: sinc2 tracking from bits.txt, decisions from decisions.txt, the
# integrator steps from steps.txt and the clock phases from phases.txt

set here [file dirname [file normalize [info script]]]
source [file join $here sinc2.tcl]
source [file join $here decisions.tcl]
source [file join $here loopcheck.tcl]

if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "usage: conversion.tcl FOLDER (or SIGNOFF_DIR set)"
    exit 2
}

if {[catch {
    lassign [sinc2::error_pct [file join $folder bits.txt]] error estimate applied
    set counts [decisions::count [file join $folder decisions.txt]]
    set loop [loopcheck::check $folder]
} message]} {
    puts stderr $message
    exit 1
}

# a conversion judged on fewer decisions than it has bits proves nothing
if {[dict get $counts decisions] < $sinc2::length} {
    puts stderr "conversion: only [dict get $counts decisions] decisions in the record"
    exit 1
}
puts [format "sinc2_fs = %.6f" $estimate]
puts [format "track_err_pct = %.4f" $error]
dict for {name value} [dict merge $counts $loop] {
    puts "$name = $value"
}
