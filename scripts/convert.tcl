#!/usr/bin/env tclsh
# the main job: the five dc conversions of the whole modulator at the typical corner

set config [lindex $argv 0]
if {$config eq ""} {
    set config signoff/chopmod.toml
}
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set pipe [open |[list signoff sim $config convert --corner tt 2>@1] r]
while {[gets $pipe line] >= 0} {
    puts $line
    flush stdout
}
if {[catch {close $pipe} message]} {
    puts stderr "convert: $message"
    exit 1
}
