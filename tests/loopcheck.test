package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts loopcheck.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# rows of steps.txt from the loop equations at a dc input, with bit taken from the sign of
# x2 (times sign) and chop toggling every cycle. A kick {x1|x2 k volts} adds to the step out
# of cycle k, and the loop runs on from there.
proc loop_rows {args} {
    set p [dict merge {cycles 64 u 0.315 vref 0.9 g1 0.2 g2 0.5 b2 0.4 o1 0.4e-3 c1 1.5e-3
        o2 -0.3e-3 c2 0.8e-3 kicks {} sign 1} $args]
    dict with p {}
    set x1 0.0
    set x2 0.0
    set rows {}
    for {set k 0} {$k < $cycles} {incr k} {
        set bit [expr {$sign * $x2 > 0 ? 1 : 0}]
        set chop [expr {$k % 2}]
        lappend rows [list $k $bit $k $x1 $k $x2 $k $u $k $vref $k $chop]
        set v [expr {$bit ? 1.0 : -1.0}]
        set s [expr {$chop ? 1.0 : -1.0}]
        set next1 [expr {$x1 + $g1 * ($u - $v * $vref) + $o1 + $c1 * $s}]
        set next2 [expr {$x2 + $g2 * ($x1 - $b2 * $v * $vref) + $o2 + $c2 * $s}]
        foreach kick $kicks {
            lassign $kick name at volts
            if {$at == $k} {
                set next[string index $name 1] [expr {[set next[string index $name 1]] + $volts}]
            }
        }
        set x1 $next1
        set x2 $next2
    }
    return $rows
}

proc write_rows {name rows {folder ""}} {
    set text ""
    foreach row $rows {
        append text [join $row " "] \n
    }
    if {$folder eq ""} {
        return [makeFile $text $name]
    }
    return [makeFile $text $name $folder]
}

proc fitted {rows} {
    loopcheck::steps [loopcheck::read_steps [write_rows steps.txt $rows]]
}

proc fault_steps {rows} {
    set fit [fitted $rows]
    list [dict get $fit faulty_x1] [dict get $fit faulty_x2]
}

# 3% and 1.5% of the dac step g1 * vref = g2 * b2 * vref = 0.18 V
set kick3 [expr {0.03 * 0.18}]
set kick15 [expr {0.015 * 0.18}]

test loopcheck-ideal {the loop equations give no fault and the coefficients used} -body {
    set fit [fitted [loop_rows]]
    set off {}
    foreach {name value} {g1 0.2 o1 0.4e-3 c1 1.5e-3 p2 0.5 q2 0.2 o2 -0.3e-3 c2 0.8e-3} {
        if {abs([dict get $fit $name] - $value) > 1e-6} {
            lappend off $name [dict get $fit $name]
        }
    }
    list [dict get $fit steps] [dict get $fit step_faults_x1] [dict get $fit step_faults_x2] $off
} -result {63 0 0 {}}

test loopcheck-ideal-bits {the ideal run uses both bits and both chopper states} -body {
    set ones 0
    foreach row [loop_rows] {
        incr ones [lindex $row 1]
    }
    expr {$ones > 16 && $ones < 48}
} -result 1

# the loop runs on from the kicked value, so only the step out of cycle 20 is off
test loopcheck-x1-kick {one x1 step 3% of a dac step off is one x1 fault} -body {
    fault_steps [loop_rows kicks [list [list x1 20 $kick3]]]
} -result {20 {}}

test loopcheck-x2-kick {one x2 step 3% of a dac step off is one x2 fault} -body {
    fault_steps [loop_rows kicks [list [list x2 20 [expr {-$kick3}]]]]
} -result {{} 20}

test loopcheck-ends {kicks into the first and the last step are both counted} -body {
    set x1 [fault_steps [loop_rows kicks [list [list x1 0 $kick3] [list x1 62 [expr {-$kick3}]]]]]
    set x2 [fault_steps [loop_rows kicks [list [list x2 0 [expr {-$kick3}]] [list x2 62 $kick3]]]]
    list $x1 $x2
} -result {{{0 62} {}} {{} {0 62}}}

test loopcheck-tolerance {1.5% of a dac step is a fault and 0.6% is not} -body {
    set far [fault_steps [loop_rows kicks [list [list x1 30 $kick15] [list x2 40 $kick15]]]]
    set near [expr {0.006 * 0.18}]
    set close [fault_steps [loop_rows kicks [list [list x1 30 $near] [list x2 40 $near]]]]
    list $far $close
} -result {{30 40} {{} {}}}

test loopcheck-worst {the worst residual is given as a fraction of the dac step} -body {
    set fit [fitted [loop_rows kicks [list [list x1 20 $kick3]]]]
    expr {[dict get $fit worst_x1] > 0.027 && [dict get $fit worst_x1] < 0.03 && [dict get $fit worst_x2] < 1e-6}
} -result 1

test loopcheck-bits-swapped {a record with the bits inverted fails on the sign of g1} -body {
    set rows {}
    foreach row [loop_rows] {
        lappend rows [lreplace $row 1 1 [expr {1 - [lindex $row 1]}]]
    }
    fitted $rows
} -returnCodes error -match glob -result {loopcheck: fitted g1 = -0.2 is off*}

test loopcheck-comparator-swapped {a loop with its comparator inverted stops toggling, so its fit fails} -body {
    fitted [loop_rows sign -1]
} -returnCodes error -match glob -result {loopcheck: the x1 fit is undetermined*}

test loopcheck-one-bit {a run whose bits never change leaves the fit undetermined} -body {
    set rows {}
    foreach row [loop_rows] {
        lappend rows [lreplace $row 1 1 1]
    }
    fitted $rows
} -returnCodes error -match glob -result {*x1 fit is undetermined*}

test loopcheck-bits-follow-chop {bits that alternate in step with the chopper leave the fit undetermined} -body {
    set rows {}
    foreach row [loop_rows] {
        lappend rows [lreplace $row 1 1 [lindex $row 11]]
    }
    fitted $rows
} -returnCodes error -match glob -result {*x1 fit is undetermined*}

test loopcheck-gain-g1 {a first integrator of twice the gain fails} -body {
    fitted [loop_rows g1 0.4]
} -returnCodes error -match glob -result {loopcheck: fitted g1 = 0.4 is off*}

test loopcheck-gain-g2 {a second integrator of twice the gain fails} -body {
    fitted [loop_rows g2 1.0 b2 0.2]
} -returnCodes error -match glob -result {loopcheck: fitted g2 = 1 is off*}

test loopcheck-gain-b2 {a second dac of twice the weight fails} -body {
    fitted [loop_rows b2 0.8]
} -returnCodes error -match glob -result {loopcheck: fitted g2\*b2 = 0.4 is off*}

test loopcheck-gain-bounds {gains just inside the spread of 1.5 pass} -body {
    set fit [fitted [loop_rows g1 0.29 g2 0.35]]
    list [format %.3f [dict get $fit g1]] [format %.3f [dict get $fit p2]] [dict get $fit step_faults_x1]
} -result {0.290 0.350 0}

test loopcheck-steps-missing {a missing record fails} -body {
    loopcheck::read_steps [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {loopcheck: no record*}

test loopcheck-steps-empty {an empty record fails} -body {
    loopcheck::read_steps [makeFile "" empty.txt]
} -returnCodes error -match glob -result {loopcheck: * is empty}

test loopcheck-steps-columns {a row with a column missing fails} -body {
    loopcheck::read_steps [file join $cases loopcheck_steps_columns.txt]
} -returnCodes error -match glob -result {loopcheck: unparsed line*}

test loopcheck-steps-garbled {a field that is not a number fails} -body {
    loopcheck::read_steps [file join $cases loopcheck_steps_garbled.txt]
} -returnCodes error -match glob -result {loopcheck: not a number*}

test loopcheck-steps-index {a cycle index that differs within a row fails} -body {
    loopcheck::read_steps [file join $cases loopcheck_steps_index.txt]
} -returnCodes error -match glob -result {loopcheck: cycle index 4 in row 5*}

test loopcheck-steps-midlevel {levels within 0.1 of 0 or 1 pass, a chop at 0.85 or a bit at 0.5 fails} -body {
    set rows [loop_rows cycles 8]
    set bits {}
    set near {}
    foreach row $rows {
        lassign $row - bit - - - - - - - - - chop
        lappend bits $bit
        lset row 1 [expr {$bit ? 0.91 : 0.09}]
        lset row 11 [expr {$chop ? 1.08 : -0.08}]
        lappend near $row
    }
    set far [lreplace $near 3 3 [lreplace [lindex $near 3] 11 11 0.85]]
    list [expr {[dict get [loopcheck::read_steps [write_rows near.txt $near]] bit] eq $bits}] \
        [catch {loopcheck::read_steps [write_rows far.txt $far]} message] $message \
        [catch {loopcheck::read_steps [file join $cases loopcheck_steps_midlevel.txt]} message] $message
} -match glob -result {1 1 {loopcheck: chop 0.85 is neither 0 nor 1*} 1 {loopcheck: bit 5.000000e-01 is neither 0 nor 1*}}

test loopcheck-steps-short {fewer than 8 cycles fail} -body {
    loopcheck::read_steps [write_rows short.txt [loop_rows cycles 7]]
} -returnCodes error -match glob -result {loopcheck: * holds 7 cycles, fewer than 8}

test loopcheck-pulses {stretches above 10% with their 90% and 10% crossings interpolated} -body {
    list [loopcheck::pulses {0 1 2 3 4 5} {0 0 1.8 1.8 0 0} 0.18 1.62] \
        [loopcheck::pulses {0 1 2 3} {1.8 0 0.9 0.9} 0.18 1.62]
} -result {{{1.1 1.9 3.9}} {{-Inf -Inf 0.9} {1.2 Inf Inf}}}

# a phase record of whole cycles of 500 ns, clk crossing half the supply at 100 ns and every
# 500 ns after, plus 100 ns of the next cycle. Edges are {offset level} pairs, the offset in
# ns from the clock rise and the level as a fraction of 1.8 V, each ramping over 1 ns. Each
# change {cycle signal edges} replaces the edges of one signal in one cycle, and resets lists
# the cycles without phase 2.
proc phase_rows {count {changes {}} {resets {}}} {
    set names {clk ck1 ck1d ck2 ck2d ckc ch1 ch2 da db}
    set level [dict create clk 0 ck1 0 ck1d 0 ck2 1 ck2d 1 ckc 0 ch1 1 ch2 0 da 1 db 0]
    set held da
    foreach name $names {
        set points($name) [list [list 0.0 [dict get $level $name]]]
    }
    for {set k 0} {$k <= $count} {incr k} {
        set reset [expr {$k in $resets}]
        set edges [dict create clk {{-0.5 1} {249.5 0}} ck1 {{8 1} {252 0}} ck1d {{14 1} {254 0}} \
            ckc {{10 1} {12 0}} ck2 {{2 0}} ck2d {{4 0}} ch1 {} ch2 {} da {} db {}]
        if {!$reset} {
            dict lappend edges ck2 {258 1}
            dict lappend edges ck2d {260 1}
        }
        if {[dict get $level ch1] > 0.5} {
            dict set edges ch1 {{30 0}}
            dict set edges ch2 {{33 1}}
        } else {
            dict set edges ch2 {{30 0}}
            dict set edges ch1 {{33 1}}
        }

        # dac selects from bits 1 1 0 0: da in late phase 1 with bit high, db in phase 2
        set bit [lindex {1 1 0 0} [expr {$k % 4}]]
        set early [expr {$bit ? "da" : "db"}]
        set late [expr {$bit ? "db" : "da"}]
        if {$held ne ""} {
            dict lappend edges $held {6 0}
        }
        dict lappend edges $early {40 1} {248 0}
        set held ""
        if {!$reset} {
            dict lappend edges $late {266 1}
            set held $late
        }

        foreach change $changes {
            lassign $change at name replaced
            if {$at == $k} {
                dict set edges $name $replaced
            }
        }
        set base [expr {100.0 + 500.0 * $k}]
        dict for {name list} $edges {
            foreach edge $list {
                lassign $edge offset target
                set t [expr {$base + $offset}]
                lappend points($name) [list $t [dict get $level $name]] [list [expr {$t + 1.0}] $target]
                dict set level $name $target
            }
        }
    }

    # sample every signal at every corner of any of them
    set stop [expr {100.0 + 500.0 * $count + 100.0}]
    set times [list $stop]
    foreach name $names {
        set points($name) [lsort -real -index 0 $points($name)]
        foreach point $points($name) {
            if {[lindex $point 0] < $stop} {
                lappend times [lindex $point 0]
            }
        }
    }
    set times [lsort -real -unique $times]
    foreach name $names {
        set values($name) {}
        set i 0
        set list $points($name)
        foreach t $times {
            while {$i + 1 < [llength $list] && [lindex $list [expr {$i + 1}] 0] <= $t} {
                incr i
            }
            lassign [lindex $list $i] t0 v0
            if {$i + 1 < [llength $list]} {
                lassign [lindex $list [expr {$i + 1}]] t1 v1
                set v [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
            } else {
                set v $v0
            }
            lappend values($name) [expr {1.8 * $v}]
        }
    }
    set rows {}
    set i 0
    foreach t $times {
        set seconds [expr {$t * 1e-9}]
        set row {}
        foreach name $names {
            lappend row $seconds [lindex $values($name) $i]
        }
        lappend rows $row
        incr i
    }
    return $rows
}

# the phase faults and, for each faulty cycle, its index and the rules it breaks
proc phase_faults {rows} {
    set result [loopcheck::phases [loopcheck::read_phases [write_rows phases.txt $rows]]]
    set found {}
    foreach cycle [dict get $result faulty] {
        lassign $cycle begin broken
        lappend found [list [expr {round(($begin * 1e9 - 100.0) / 500.0)}] $broken]
    }
    list [dict get $result cycles] [dict get $result phase_faults] $found
}

test loopcheck-phases-clean {a clean train of ten cycles has no fault} -body {
    phase_faults [phase_rows 10]
} -result {10 0 {}}

test loopcheck-phases-overlap {ck2d still on when ck1 comes on is one fault} -body {
    phase_faults [phase_rows 10 {{4 ck2d {{9 0} {260 1}}}}]
} -result {10 1 {{4 {overlap start}}}}

test loopcheck-phases-ck1-order {ck1d on before ck1 is one fault} -body {
    phase_faults [phase_rows 10 {{4 ck1 {{14 1} {252 0}}} {4 ck1d {{8 1} {254 0}}} {4 ckc {}}}]
} -result {10 1 {{4 start}}}

test loopcheck-phases-ck2-order {ck2d off before ck2 at the clock rise is one fault} -body {
    phase_faults [phase_rows 10 {{4 ck2 {{4 0} {258 1}}} {4 ck2d {{2 0} {260 1}}}}]
} -result {10 1 {{4 start}}}

test loopcheck-phases-ckc-early {ckc on while ck2d is still on is an overlap, before ck1 is not} -body {
    list [phase_faults [phase_rows 10 {{4 ckc {{3 1} {12 0}}}}]] \
        [phase_faults [phase_rows 10 {{4 ckc {{6 1} {12 0}}}}]]
} -result {{10 1 {{4 overlap}}} {10 0 {}}}

test loopcheck-phases-ckc-late {ckc may end after ck1d comes on, but not after ck1 goes off} -body {
    list [phase_faults [phase_rows 10 {{4 ckc {{10 1} {20 0}}}}]] \
        [phase_faults [phase_rows 10 {{4 ckc {{10 1} {252.5 0}}}}]]
} -result {{10 0 {}} {10 1 {{4 {chopper comparator}}}}}

test loopcheck-phases-ckc-twice {ckc on twice in one cycle is one fault} -body {
    phase_faults [phase_rows 10 {{4 ckc {{10 1} {11 0} {12 1} {13 0}}}}]
} -result {10 1 {{4 comparator}}}

test loopcheck-phases-no-ckc {a cycle without ckc is no fault unless the chopper swaps before ck1} -body {
    list [phase_faults [phase_rows 10 {{4 ckc {}}}]] \
        [phase_faults [phase_rows 10 {{4 ckc {}} {4 ch1 {{5 0}}} {4 ch2 {{6.5 1}}}}]]
} -result {{10 0 {}} {10 1 {{4 chopper}}}}

test loopcheck-phases-swap-missing {a chopper that does not swap is one fault} -body {
    phase_faults [phase_rows 10 {{4 ch1 {}} {4 ch2 {}}}]
} -result {10 1 {{4 chopper}}}

test loopcheck-phases-swap-double {a chopper that swaps there and back is one fault} -body {
    phase_faults [phase_rows 10 {{4 ch1 {{30 0} {60 1}}} {4 ch2 {{33 1} {56 0}}}}]
} -result {10 1 {{4 chopper}}}

test loopcheck-phases-swap-early {a chopper that swaps before ckc falls is one fault} -body {
    phase_faults [phase_rows 10 {{4 ch1 {{11 0}}} {4 ch2 {{13 1}}}}]
} -result {10 1 {{4 chopper}}}

test loopcheck-phases-swap-late {a chopper that swaps after ck1 goes off is one fault} -body {
    phase_faults [phase_rows 10 {{4 ch1 {{30 0}}} {4 ch2 {{253 1}}}}]
} -result {10 1 {{4 chopper}}}

# the next cycle starts with neither phase on, so it is counted as well
test loopcheck-phases-swap-drop {a new chopper phase that goes off again is a fault} -body {
    phase_faults [phase_rows 10 {{4 ch2 {{33 1} {100 0}}}}]
} -result {10 2 {{4 chopper} {5 chopper}}}

test loopcheck-phases-chopper-overlap {both chopper phases on together is one fault} -body {
    phase_faults [phase_rows 10 {{4 ch1 {{30 0}}} {4 ch2 {{28 1}}} {4 da {{6 0} {40 1} {248 0}}}}]
} -result {10 1 {{4 chopper}}}

test loopcheck-phases-dac-overlap {both dac selects on is one fault} -body {
    phase_faults [phase_rows 10 {{4 db {{200 1}}}}]
} -result {10 1 {{4 dac}}}

test loopcheck-phases-dac-swap {a dac select rising in phase 1 while the choppers swap is no fault} -body {
    list [phase_faults [phase_rows 10 {{4 da {{6 0} {29 1} {248 0}}}}]] \
        [phase_faults [phase_rows 10 {{4 da {{6 0} {31.5 1} {248 0}}}}]]
} -result {{10 0 {}} {10 0 {}}}

test loopcheck-phases-end-order {ck1d off before ck1, or ck2d on before ck2, is one fault} -body {
    list [phase_faults [phase_rows 10 {{4 ck1 {{8 1} {254 0}}} {4 ck1d {{14 1} {252 0}}}}]] \
        [phase_faults [phase_rows 10 {{4 ck2 {{2 0} {260 1}}} {4 ck2d {{4 0} {258 1}}}}]]
} -result {{10 1 {{4 end}}} {10 1 {{4 end}}}}

test loopcheck-phases-ck1-held {ck1 held over the clock rise after a reset breaks both cycles} -body {
    phase_faults [phase_rows 10 {{3 ck1 {{8 1}}} {4 ck1 {{5 0} {8 1} {252 0}}}} {3}]
} -result {10 2 {{3 phase1} {4 phase1}}}

test loopcheck-phases-reset {a cycle without phase 2 is no fault} -body {
    phase_faults [phase_rows 10 {} {4}]
} -result {10 0 {}}

test loopcheck-phases-reset-partial {ck2 coming half on in a reset cycle is one fault} -body {
    phase_faults [phase_rows 10 {{4 ck2 {{2 0} {258 0.5} {300 0}}}} {4}]
} -result {10 1 {{4 reset}}}

test loopcheck-phases-partial {ck2d reaching only half the supply in phase 2 is one fault} -body {
    phase_faults [phase_rows 10 {{4 ck2d {{4 0} {260 0.5}}} {5 ck2d {{4 0} {260 1}}}}]
} -result {10 1 {{4 end}}}

test loopcheck-phases-one-per-cycle {two faults in one cycle count once} -body {
    phase_faults [phase_rows 10 {{4 ck2d {{9 0} {260 1}}} {4 db {{200 1}}}}]
} -result {10 1 {{4 {dac overlap start}}}}

test loopcheck-phases-ends {faults in the first and the last whole cycle are both counted} -body {
    phase_faults [phase_rows 10 {{0 ch1 {}} {0 ch2 {}} {9 ckc {{3 1} {12 0}}}}]
} -result {10 2 {{0 chopper} {9 overlap}}}

test loopcheck-phases-missing {a missing record fails} -body {
    loopcheck::read_phases [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {loopcheck: no record*}

test loopcheck-phases-empty {an empty record fails} -body {
    loopcheck::read_phases [makeFile "" empty.txt]
} -returnCodes error -match glob -result {loopcheck: * is empty}

test loopcheck-phases-columns {a row with a column missing fails} -body {
    set rows [phase_rows 10]
    lset rows 7 [lrange [lindex $rows 7] 0 end-1]
    loopcheck::read_phases [write_rows columns.txt $rows]
} -returnCodes error -match glob -result {loopcheck: unparsed line*}

test loopcheck-phases-garbled {a field that is not a number fails} -body {
    loopcheck::read_phases [file join $cases loopcheck_phases_garbled.txt]
} -returnCodes error -match glob -result {loopcheck: not a number*}

test loopcheck-phases-time {time columns that disagree within a row fail} -body {
    loopcheck::read_phases [file join $cases loopcheck_phases_time.txt]
} -returnCodes error -match glob -result {loopcheck: time columns disagree*}

test loopcheck-phases-back {time running back fails} -body {
    loopcheck::read_phases [file join $cases loopcheck_phases_back.txt]
} -returnCodes error -match glob -result {loopcheck: time runs back*}

test loopcheck-phases-short {fewer than 8 whole cycles fail} -body {
    phase_faults [phase_rows 7]
} -returnCodes error -match glob -result {loopcheck: 7 whole clock cycles, fewer than 8}

test loopcheck-phases-no-clock {a record in which clk never rises fails} -body {
    set rows {}
    foreach row [phase_rows 10] {
        lappend rows [lreplace $row 1 1 0.0]
    }
    phase_faults $rows
} -returnCodes error -match glob -result {loopcheck: the clock never rises}

# the counts of one run folder as conversion.tcl takes them, with the fault lines written to
# a file: {counts lines}
proc check_folder {folder} {
    set path [makeFile "" report.txt]
    set report [open $path w]
    set code [catch {loopcheck::check $folder $report} result]
    close $report
    if {$code} {
        return -code error $result
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    list $result [llength [lsearch -all -glob $lines loopcheck:*]]
}

proc run_folder {steps phases} {
    set folder [makeDirectory run]
    foreach name {steps.txt phases.txt} rows [list $steps $phases] {
        file delete [file join $folder $name]
        if {$rows ne "none"} {
            write_rows $name $rows $folder
        }
    }
    return $folder
}

test loopcheck-folder-clean {a clean run gives three zero counts and no fault line} -body {
    check_folder [run_folder [loop_rows] [phase_rows 10]]
} -result {{step_faults_x1 0 step_faults_x2 0 phase_faults 0} 0}

test loopcheck-folder-faults {each fault is counted and named on its own line} -body {
    check_folder [run_folder [loop_rows kicks [list [list x1 20 $kick3]]] [phase_rows 10 {{4 ch1 {}} {4 ch2 {}}}]]
} -result {{step_faults_x1 1 step_faults_x2 0 phase_faults 1} 2}

test loopcheck-folder-failures {a missing, garbled or unjudgeable record fails} -body {
    set found {}
    set clean [loop_rows]
    set garbled [lreplace $clean 5 5 [lreplace [lindex $clean 5] 3 3 0.1x]]
    set midlevel [lreplace $clean 5 5 [lreplace [lindex $clean 5] 1 1 0.5]]
    set shifted [lreplace $clean 5 5 [lreplace [lindex $clean 5] 2 2 6]]
    set back [phase_rows 10]
    set row {}
    foreach {t value} [lindex $back 40] {
        lappend row 1e-9 $value
    }
    lset back 40 $row
    set late [phase_rows 10]
    lset late 40 2 1.0
    set same {}
    foreach row $clean {
        lappend same [lreplace $row 1 1 1]
    }
    foreach {steps phases} [list none [phase_rows 10] $clean none {} [phase_rows 10] $garbled [phase_rows 10] \
            $midlevel [phase_rows 10] $shifted [phase_rows 10] [lrange $clean 0 6] [phase_rows 10] \
            $same [phase_rows 10] [loop_rows g1 0.4] [phase_rows 10] $clean $back $clean $late \
            $clean [phase_rows 7]] {
        set code [catch {check_folder [run_folder $steps $phases]} message]
        lappend found [list $code [string match loopcheck:* $message]]
    }
    lsort -unique $found
} -result {{1 1}}

cleanupTests
