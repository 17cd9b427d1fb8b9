package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts comp_steps.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# the bench's inputs: 80 cycles each of 20, 10, 5 and 1 mV, signs + + - -
proc inputs {} {
    set found {}
    foreach size {0.02 0.01 0.005 0.001} {
        for {set k 0} {$k < 80} {incr k} {
            lappend found [expr {$k % 4 < 2 ? $size : -$size}]
        }
    }
    return $found
}

# the bits a right comparator gives, with the decisions listed by index turned over
proc bits {inputs {turned {}}} {
    set found {}
    set k 0
    foreach input $inputs {
        set bit [expr {$input > 0}]
        if {$k in $turned} {
            set bit [expr {!$bit}]
        }
        lappend found $bit
        incr k
    }
    return $found
}

# a record of cycles of 500 ns: the clock high from 12 to 17 ns, the bit taking its new level
# at 14 ns, the input held over the cycle; the clock again in the fourth column
proc write_record {name inputs bits} {
    set text ""
    set level 0.0
    for {set k 0} {$k < [llength $inputs]} {incr k} {
        set base [expr {$k * 500e-9}]
        set input [lindex $inputs $k]
        foreach {offset clock} {0 0 11.9e-9 0 12.1e-9 1.8 14e-9 1.8 16.9e-9 1.8 17.1e-9 0 499e-9 0} {
            if {$offset >= 14e-9} {
                set level [expr {[lindex $bits $k] ? 1.8 : 0.0}]
            }
            set t [expr {$base + $offset}]
            append text "$t $clock $t $level $t $input $t $clock\n"
        }
    }
    return [makeFile $text $name]
}

test comp_steps-right {a comparator that follows every sign} -body {
    set inputs [inputs]
    comp_steps::count [write_record right.txt $inputs [bits $inputs]]
} -result {decisions 320 wrong_decisions 0 wrong_decisions_1mv 0}

test comp_steps-swapped {a comparator wired the wrong way round} -body {
    set inputs [inputs]
    comp_steps::count [write_record swapped.txt $inputs [bits $inputs [lsearch -all $inputs *]]]
} -result {decisions 320 wrong_decisions 240 wrong_decisions_1mv 80}

test comp_steps-one-wrong {one wrong decision first, last of the 5 mV ones, or at 1 mV} -body {
    set inputs [inputs]
    list [dict get [comp_steps::count [write_record first.txt $inputs [bits $inputs 0]]] wrong_decisions] \
        [dict get [comp_steps::count [write_record last5.txt $inputs [bits $inputs 239]]] wrong_decisions] \
        [dict get [comp_steps::count [write_record small.txt $inputs [bits $inputs 319]]] wrong_decisions_1mv]
} -result {1 1 1}

test comp_steps-floor {a wrong decision on 2.5 mV is judged, one on 2 mV is counted apart} -body {
    set inputs [lreplace [inputs] 5 6 0.0025 0.002]
    comp_steps::count [write_record floor.txt $inputs [bits $inputs {5 6}]]
} -result {decisions 320 wrong_decisions 1 wrong_decisions_1mv 1}

test comp_steps-short {a record one decision short fails} -body {
    set inputs [lrange [inputs] 0 end-1]
    comp_steps::count [write_record short.txt $inputs [bits $inputs]]
} -returnCodes error -match glob -result {*319 decisions, not 320}

test comp_steps-zero {a decision on no input fails} -body {
    set inputs [lreplace [inputs] 9 9 0.0]
    comp_steps::count [write_record zero.txt $inputs [bits $inputs]]
} -returnCodes error -match glob -result {*input of zero*}

test comp_steps-missing {a missing record fails} -body {
    comp_steps::count [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {decisions: no record*}

test comp_steps-garbled {a line that is not numbers fails} -body {
    comp_steps::count [file join $cases decisions_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
