#!/usr/bin/env tclsh
# parallel transistors of an extracted netlist merged into one instance with mult and m, as
# the schematics write them: m multiplies the device, and the kit's models scale each
# mismatch term by 1/sqrt(l w mult), so m alone would draw one finger's mismatch for all

namespace eval merge {
    variable scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3 meg 1e6}
}

# name d g s b model ?key=value ...?
proc merge::parse {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 8} {
        error "merge: unparsed device '$line'"
    }
    lassign $fields name drain gate source bulk model
    set values [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([a-z]+)=([-0-9.eE+]+)(meg|[afpnumk]?)$} $field - key value suffix]
                || ![string is double -strict $value]} {
            error "merge: unparsed parameter '$field' in '$line'"
        }
        dict set values $key [expr {$value * [dict get $merge::scale $suffix]}]
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "merge: no $key in '$line'"
        }
    }
    foreach key {m mult} {
        if {[dict exists $values $key]} {
            error "merge: '$line' already has $key"
        }
    }
    return [list $name $drain $gate $source $bulk $model $values]
}

# devices are parallel when gate, bulk, model, w and l agree and drain and source join the
# same two nets in either order; the junction areas and perimeters become their mean, each
# taken on the side that joins the first device's drain
proc merge::netlist {text} {
    set out {}
    set order {}
    set groups [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[string match -nocase .subckt* $line]} {
            set inside 1
        } elseif {[string match -nocase .ends* $line]} {
            foreach key $order {
                lappend out [device [dict get $groups $key]]
            }
            set order {}
            set groups [dict create]
            set inside 0
        } elseif {$inside && [regexp {^[Xx]\S*\s+(\S+\s+){4}sky130_fd_pr__[np]fet} $line]} {
            lassign [parse $line] name drain gate source bulk model values
            set key [list [lsort [list $drain $source]] $gate $bulk $model \
                [dict get $values w] [dict get $values l]]
            if {![dict exists $groups $key]} {
                lappend order $key
            }
            dict lappend groups $key [list $name $drain $gate $source $bulk $model $values]
            continue
        }
        lappend out $line
    }
    if {$inside} {
        error "merge: no .ends"
    }
    return [join $out \n]
}

proc merge::device {members} {
    lassign [lindex $members 0] name drain gate source bulk model values
    set count [llength $members]
    foreach key {ad as pd ps} {
        if {![dict exists $values $key]} {
            continue
        }
        set sum 0.0
        foreach member $members {
            set own $key
            if {[lindex $member 1] ne $drain} {
                set own [string map {ad as as ad pd ps ps pd} $key]
            }
            set sum [expr {$sum + [dict get [lindex $member 6] $own]}]
        }
        dict set values $key [format %.6g [expr {$sum / $count}]]
    }
    set line "$name $drain $gate $source $bulk $model"
    dict for {key value} $values {
        append line " $key=$value"
    }
    if {$count > 1} {
        append line " mult=$count m=$count"
    }
    return $line
}

if {[info exists argv0] && [file tail $argv0] eq "merge.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv source target
    if {![file readable $source]} {
        puts stderr "merge: no netlist at $source"
        exit 1
    }
    set fd [open $source]
    set text [read $fd]
    close $fd
    if {[catch {merge::netlist $text} merged]} {
        puts stderr $merged
        exit 1
    }
    set fd [open $target w]
    puts -nonewline $fd $merged
    close $fd
}
