#!/usr/bin/env tclsh
# triangular (sinc2) average of a 256-bit record against the applied input

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval sinc2 {
    variable length 256
}

# fractions of the rail, one per bit, and the applied input in full scale
proc sinc2::read_record {path} {
    variable length
    set bits {}
    set inputs {}
    foreach row [record::read_rows $path 4 sinc2] {
        lassign $row - level - applied
        if {$level < 0.1 && $level > -0.1} {
            lappend bits 0
        } elseif {$level > 0.9 && $level < 1.1} {
            lappend bits 1
        } else {
            error "sinc2: bit [llength $bits] at $level of the rail is no logic level"
        }
        lappend inputs $applied
    }
    if {[llength $bits] != $length} {
        error "sinc2: $path holds [llength $bits] bits, not $length"
    }
    return [list $bits [lindex $inputs 0]]
}

# weights min(k+1, N-k); a bit counts +1 or -1
proc sinc2::average {bits} {
    set count [llength $bits]
    if {$count < 2} {
        error "sinc2: too few bits"
    }
    set sum 0.0
    set total 0.0
    for {set k 0} {$k < $count} {incr k} {
        set weight [expr {min($k + 1, $count - $k)}]
        set bit [lindex $bits $k]
        if {$bit ni {0 1}} {
            error "sinc2: bit $k is '$bit'"
        }
        set sum [expr {$sum + $weight * (2 * $bit - 1)}]
        set total [expr {$total + $weight}]
    }
    return [expr {$sum / $total}]
}

proc sinc2::error_pct {path} {
    lassign [read_record $path] bits applied
    set estimate [average $bits]
    return [list [expr {abs($estimate - $applied) * 100.0}] $estimate $applied]
}

if {[info exists argv0] && [file tail $argv0] eq "sinc2.tcl"} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) bits.txt]
    } else {
        puts stderr "usage: sinc2.tcl RECORD (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {sinc2::error_pct $path} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result error estimate applied
    puts [format "sinc2_fs = %.6f" $estimate]
    puts [format "track_err_pct = %.4f" $error]
}
