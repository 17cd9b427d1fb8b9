#!/usr/bin/env tclsh
# the project's check: measurement tests, then signoff on every configuration

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set started [clock seconds]
set status 0

proc stream {args} {
    set pipe [open |[list {*}$args 2>@1] r]
    set last ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
    }
    return [list $code $last]
}

puts "== measurement tests"
lassign [stream tclsh tests/all.tcl] code last
if {$code != 0} {
    puts "check: measurement tests failed"
    set status 1
}

# every configuration at once, so a short one fills the cores that the long runs of another leave idle
file mkdir build/check
set runs {}
foreach config [lsort [glob -directory signoff *.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    set name [file rootname [file tail $config]]
    set log [file join build check $name.log]
    file delete -force $log $log.rc
    exec sh -c {signoff run "$1" > "$2" 2>&1; echo $? > "$2.rc"} sh $config $log &
    lappend runs $config $log
}
foreach {config log} $runs {
    while {![file exists $log.rc]} {
        after 10000
    }
}

foreach {config log} $runs {
    puts "== signoff run $config"
    set fd [open $log]
    set text [read $fd]
    close $fd
    puts -nonewline $text
    set fd [open $log.rc]
    set code [string trim [read $fd]]
    close $fd
    set last ""
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    if {$code ne "0" || ![regexp {^SIGNOFF (PASS|OPEN)} $last]} {
        puts "check: $config ends with '$last' (exit $code)"
        set status 1
    }
}

puts "== open items (signoff/pending)"
if {[file exists signoff/pending]} {
    set fd [open signoff/pending]
    puts -nonewline [read $fd]
    close $fd
} else {
    puts "check: signoff/pending is missing"
    set status 1
}

puts [format "== check took %.1f minutes" [expr {([clock seconds] - $started) / 60.0}]]
exit $status
