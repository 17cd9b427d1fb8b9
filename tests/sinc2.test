package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts sinc2.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc pattern {unit count} {
    set bits {}
    while {[llength $bits] < $count} {
        lappend bits {*}$unit
    }
    lrange $bits 0 [expr {$count - 1}]
}

test sinc2-density {three ones in four give +0.5} -body {
    format %.4f [sinc2::average [pattern {1 1 0 1} 256]]
} -result 0.5000

test sinc2-sign {one in four gives -0.5} -body {
    format %.4f [sinc2::average [pattern {0 1 0 0} 256]]
} -result -0.5000

test sinc2-weights-centre {a lone one at the centre weighs 128 of 16512} -body {
    set bits [lrepeat 256 0]
    lset bits 127 1
    format %.6f [sinc2::average $bits]
} -result [format %.6f [expr {-1.0 + 2.0 * 128 / 16512}]]

test sinc2-weights-edge {a lone one at either end weighs 1, in both orders} -body {
    set first [lrepeat 256 0]
    lset first 0 1
    set last [lrepeat 256 0]
    lset last 255 1
    list [format %.6f [sinc2::average $first]] [format %.6f [sinc2::average $last]]
} -result [lrepeat 2 [format %.6f [expr {-1.0 + 2.0 / 16512}]]]

test sinc2-record {a written record gives its error against the input} -body {
    lassign [sinc2::error_pct [file join $cases bits_half.txt]] error estimate applied
    list [format %.3f $error] [format %.4f $estimate] [format %.3f $applied]
} -result {0.500 0.5000 0.495}

test sinc2-record-missing {a missing record fails} -body {
    sinc2::error_pct [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {sinc2: no record*}

test sinc2-record-short {a short record fails} -body {
    sinc2::error_pct [file join $cases bits_short.txt]
} -returnCodes error -match glob -result {*holds 255 bits*}

test sinc2-record-midlevel {a bit halfway between the rails fails} -body {
    sinc2::error_pct [file join $cases bits_midlevel.txt]
} -returnCodes error -match glob -result {*no logic level*}

test sinc2-record-garbled {a line that is not numbers fails} -body {
    sinc2::error_pct [file join $cases bits_garbled.txt]
} -returnCodes error -match glob -result {*unparsed line*}

cleanupTests
