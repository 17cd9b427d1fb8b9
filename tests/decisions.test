package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts decisions.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# a record of cycles of 500 ns: ckc high from 12 to 17 ns, x2 from the list (held over the
# cycle), bit following its own list from 15 ns, the chopper clock swapping at 38 ns; extra bit
# and chopper edges as {time level} pairs
proc record {states bits {extra {}} {swaps {}}} {
    set rows {}
    set level 0.0
    set phase 0.0
    for {set k 0} {$k < [llength $states]} {incr k} {
        set base [expr {$k * 500e-9}]
        set state [lindex $states $k]
        set next [expr {[lindex $bits $k] ? 1.8 : 0.0}]
        foreach {offset clock} {0 0 11.9e-9 0 12.1e-9 1.8 15e-9 1.8 15.2e-9 1.8 16.9e-9 1.8 17.1e-9 0 37.9e-9 0 38e-9 0 281.9e-9 0 282e-9 0 299.9e-9 0 300e-9 0 499e-9 0} {
            set t [expr {$base + $offset}]
            if {$offset >= 15.2e-9} {
                set level $next
            }
            if {abs($offset - 38e-9) < 1e-15} {
                set phase [expr {1.8 - $phase}]
            }
            foreach edge $extra {
                lassign $edge when value
                if {abs($when - $t) < 1e-15} {
                    set level $value
                }
            }
            foreach edge $swaps {
                lassign $edge when value
                if {abs($when - $t) < 1e-15} {
                    set phase $value
                }
            }
            lappend rows [list $t $clock $t $level $t $state $t $phase]
        }
    }
    return $rows
}

proc write_record {name rows} {
    set text ""
    foreach row $rows {
        append text [join $row " "] \n
    }
    makeFile $text $name
}

test decisions-right {decisions that follow the sign of x2} -body {
    set path [write_record right.txt [record {0.2 -0.1 0.05 -0.3} {1 0 1 0}]]
    decisions::count $path
} -result {decisions 4 wrong_decisions 0 late_bit_changes 0 chopper_faults 0}

test decisions-taken {each decision as x2 before its window and the bit after it} -body {
    set path [write_record taken.txt [record {0.2 -0.1 0.05 -0.3} {1 0 0 1}]]
    decisions::taken $path
} -result {{0.2 1} {-0.1 0} {0.05 0} {-0.3 1}}

test decisions-swapped {a comparator wired the wrong way round is wrong every time} -body {
    set path [write_record swapped.txt [record {0.2 -0.1 0.05 -0.3} {0 1 0 1}]]
    decisions::count $path
} -result {decisions 4 wrong_decisions 4 late_bit_changes 0 chopper_faults 0}

test decisions-one-wrong {one wrong decision in either position} -body {
    set first [write_record first.txt [record {0.2 -0.1 0.05 -0.3} {0 0 1 0}]]
    set last [write_record last.txt [record {0.2 -0.1 0.05 -0.3} {1 0 1 1}]]
    list [dict get [decisions::count $first] wrong_decisions] [dict get [decisions::count $last] wrong_decisions]
} -result {1 1}

test decisions-floor {an x2 within 10 mV of zero is not judged, one just outside is} -body {
    set small [write_record small.txt [record {0.009 -0.009} {0 1}]]
    set large [write_record large.txt [record {0.011 -0.011} {0 1}]]
    list [dict get [decisions::count $small] wrong_decisions] [dict get [decisions::count $large] wrong_decisions]
} -result {0 2}

test decisions-late {a bit that flips at 38 ns and back at 300 ns is two late changes} -body {
    set path [write_record late.txt [record {0.2 0.2 0.2} {1 1 1} {{538e-9 0.0} {800e-9 1.8}}]]
    dict get [decisions::count $path] late_bit_changes
} -result 2

test decisions-chopper-stray {a chopper that swaps again in phase 2 is one fault} -body {
    set path [write_record stray.txt [record {0.2 -0.1 0.05} {1 0 1} {} {{782e-9 1.8}}]]
    dict get [decisions::count $path] chopper_faults
} -result 1

test decisions-chopper-missed {a cycle whose chopper does not swap is one fault, first or last} -body {
    set first [write_record missedfirst.txt [record {0.2 -0.1 0.05} {1 0 1} {} {{38e-9 0.0}}]]
    set last [write_record missedlast.txt [record {0.2 -0.1 0.05} {1 0 1} {} {{1038e-9 0.0}}]]
    list [dict get [decisions::count $first] chopper_faults] [dict get [decisions::count $last] chopper_faults]
} -result {1 1}

test decisions-missing {a missing record fails} -body {
    decisions::count [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {decisions: no record*}

test decisions-garbled {a line that is not numbers fails} -body {
    decisions::count [file join $cases decisions_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test decisions-no-clock {a record in which the comparator clock never rises fails} -body {
    set rows {}
    foreach t {0 1e-9 2e-9} {
        lappend rows [list $t 0 $t 0 $t 0.1 $t 0]
    }
    decisions::count [write_record flat.txt $rows]
} -returnCodes error -match glob -result {*never rises*}

test decisions-total {counts add up over the records of several cases} -body {
    set right [write_record right.txt [record {0.2 -0.1 0.05 -0.3} {1 0 1 0}]]
    set wrong [write_record wrong.txt [record {0.2 -0.1} {0 0}]]
    decisions::total [list $right $wrong]
} -result {decisions 6 wrong_decisions 1 late_bit_changes 0 chopper_faults 0}

test decisions-total-none {no record at all fails} -body {
    decisions::total {}
} -returnCodes error -match glob -result {*no record*}

cleanupTests
