package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts ota_gain.tcl]
set cases [file join $here cases]

# an amplifier whose gain changes from one end of the swing to the other
proc ramp {gain_negative gain_positive offset} {
    set pairs {}
    for {set k -37} {$k <= 37} {incr k} {
        set output [expr {0.018 * $k}]
        set gain [expr {$output < 0 ? $gain_negative : $gain_positive}]
        lappend pairs [list $output [expr {$offset - $output / $gain}]]
    }
    return $pairs
}

test gain-known {1000 at one end and 3162 at the other give 60 dB} -body {
    format %.2f [lindex [gain::worst_db [ramp 1000.0 3162.0 1e-4]] 0]
} -result 60.00

test gain-both-orders {the lower end is taken whichever end it is} -body {
    format %.2f [lindex [gain::worst_db [ramp 3162.0 1000.0 -2e-4]] 0]
} -result 60.00

test gain-not-half {a gain of 2000 is not read as 1000} -body {
    format %.1f [lindex [gain::worst_db [ramp 2000.0 2000.0 0]] 0]
} -result 66.0

test gain-short-swing {a ramp that misses an end fails} -body {
    gain::worst_db [lrange [ramp 1000.0 1000.0 0] 0 60]
} -returnCodes error -match glob -result {gain: * points near +0.56 V*}

test gain-missing {a missing record fails} -body {
    gain::read_pairs [file join $cases no_such_gain.txt]
} -returnCodes error -match glob -result {gain: no record*}

test gain-garbled {a garbled record fails} -body {
    gain::read_pairs [file join $cases gain_garbled.txt]
} -returnCodes error -match glob -result {gain: not a number*}

cleanupTests
