#!/usr/bin/env tclsh
# dc gain at both ends of the output swing, from settled output and input
# pairs of a ramped integrator; the lower of the two ends is the figure

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval gain {
    variable swing 0.56
    variable window 0.12
    variable least 5
}

proc gain::read_pairs {path} {
    set pairs {}
    foreach row [record::read_rows $path 4 gain] {
        lassign $row - output - input
        lappend pairs [list $output $input]
    }
    return $pairs
}

# least-squares slope of output against input near one end
proc gain::slope {pairs centre} {
    variable window
    variable least
    set xs {}
    set ys {}
    foreach pair $pairs {
        lassign $pair output input
        if {abs($output - $centre) <= $window} {
            lappend xs $input
            lappend ys $output
        }
    }
    set count [llength $xs]
    if {$count < $least} {
        error "gain: $count points near [format %+.2f $centre] V, at least $least needed"
    }
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    if {$sxx == 0.0} {
        error "gain: the input does not move near [format %+.2f $centre] V"
    }
    return [expr {abs($sxy / $sxx)}]
}

proc gain::worst_db {pairs} {
    variable swing
    set low [slope $pairs [expr {-$swing}]]
    set high [slope $pairs $swing]
    return [list [expr {20.0 * log10(min($low, $high))}] $low $high]
}

if {[info exists argv0] && [file tail $argv0] eq "ota_gain.tcl"} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) gain.txt]
    } else {
        puts stderr "usage: ota_gain.tcl RECORD (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {gain::worst_db [gain::read_pairs $path]} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result worst low high
    puts [format "gain_db = %.2f" $worst]
    puts [format "gain_low_end_db = %.2f" [expr {20.0 * log10($low)}]]
    puts [format "gain_high_end_db = %.2f" [expr {20.0 * log10($high)}]]
}
