#!/usr/bin/env tclsh
# integration steps of the first integrator against the input and dac select of each cycle

set here [file dirname [file normalize [info script]]]
source [file join $here record.tcl]
source [file join $here decisions.tcl]

namespace eval steps {
    # a1, so that x1 moves by a1 * (vin - v * vref) in each cycle, v = +1 with bit high
    variable gain 0.2
    # a step further than this fraction of its expected size is wrong
    variable tolerance 0.1
    # the choppers swap within this time of the clock rising
    variable swap 100e-9
}

# wrdata rows: time x1 vin bit vref run, each against the cycle index
proc steps::read_cycles {path} {
    set cycles {}
    set previous -Inf
    foreach row [record::read_rows $path 12 steps] {
        lassign $row - time - x1 - vin - bit - vref - run
        if {$time <= $previous} {
            error "steps: time runs back at $time in $path"
        }
        set previous $time
        lappend cycles [dict create time $time x1 $x1 vin $vin bit $bit vref $vref run $run]
    }
    return $cycles
}

# wrdata rows: time clk time ch1 time ch2 time da time db time bit
proc steps::read_switching {path} {
    set names {clk ch1 ch2 da db bit}
    set waves [dict create times {}]
    foreach name $names {
        dict set waves $name {}
    }
    set previous -Inf
    foreach row [record::read_rows $path 12 steps] {
        set time [lindex $row 0]
        if {$time < $previous} {
            error "steps: time runs back at $time in $path"
        }
        set previous $time
        dict lappend waves times $time
        foreach name $names {index} {1 3 5 7 9 11} {
            dict lappend waves $name [lindex $row $index]
        }
    }
    if {[llength [dict get $waves times]] < 2} {
        error "steps: $path holds too few samples"
    }
    return $waves
}

# the steps between cycles that both have run high, each against its expected size
proc steps::judge {cycles} {
    variable gain
    variable tolerance
    set levels {}
    foreach cycle $cycles {
        lappend levels [dict get $cycle run]
    }
    set rail [record::rail $levels "steps: run never rises"]
    set half [expr {$rail / 2.0}]

    set judged 0
    set wrong {}
    set worst 0.0
    set first {}
    set last {}
    for {set k 0} {$k + 1 < [llength $cycles]} {incr k} {
        set this [lindex $cycles $k]
        set next [lindex $cycles [expr {$k + 1}]]
        if {[dict get $this run] < $half || [dict get $next run] < $half} {
            continue
        }
        set v [expr {[dict get $this bit] > $half ? 1.0 : -1.0}]
        set expected [expr {$gain * ([dict get $this vin] - $v * [dict get $this vref])}]
        if {$expected == 0.0} {
            error "steps: cycle $k expects no step"
        }
        set step [expr {[dict get $next x1] - [dict get $this x1]}]
        set error [expr {abs($step - $expected) / abs($expected)}]
        set worst [expr {max($worst, $error)}]
        incr judged
        if {$first eq ""} {
            set first [dict get $this time]
        }
        set last [dict get $next time]
        if {$error > $tolerance} {
            lappend wrong [list $k [dict get $this time] [dict get $next time] $step $expected]
        }
    }
    if {$judged < 2} {
        error "steps: only $judged steps with run high"
    }
    return [dict create steps $judged wrong $wrong worst $worst first $first last $last]
}

# chopper swaps and dac select pulses in each clock cycle between two times
proc steps::switching {waves start stop} {
    variable swap
    set times [dict get $waves times]
    set rail [record::rail [dict get $waves clk] "steps: the clock never rises"]
    set half [expr {$rail / 2.0}]

    set rises {}
    foreach t [decisions::crossings $times [dict get $waves clk] $half rise] {
        if {$t >= $start && $t <= $stop} {
            lappend rises $t
        }
    }
    set edges [dict create]
    foreach name {ch1 ch2 da db} {
        set values [dict get $waves $name]
        dict set edges $name rise [decisions::crossings $times $values $half rise]
        dict set edges $name fall [decisions::crossings $times $values $half fall]
    }

    set da_wave [dict get $waves da]
    set db_wave [dict get $waves db]
    set index 0
    set cycles {}
    for {set k 0} {$k + 1 < [llength $rises]} {incr k} {
        set begin [lindex $rises $k]
        set end [lindex $rises [expr {$k + 1}]]
        set found [dict create]
        foreach name {ch1 ch2 da db} {
            foreach direction {rise fall} {
                foreach t [dict get $edges $name $direction] {
                    if {$t >= $begin && $t < $end} {
                        dict lappend found $name [list $direction [expr {$t - $begin}]]
                    }
                }
            }
        }

        # one chopper swap early in phase 1, counted on ch1 as in the whole-modulator benches
        set swaps [expr {[dict exists $found ch1] ? [dict get $found ch1] : {}}]
        set early 0
        foreach edge $swaps {
            if {[lindex $edge 1] <= $swap} {
                incr early
            }
        }
        set chopper [expr {[llength $swaps] - $early + abs($early - 1)}]

        # one pulse of each dac select, the one that bit selects first, never both high
        set dac 0
        set firsts {}
        foreach name {da db} {
            set risen {}
            if {[dict exists $found $name]} {
                foreach edge [dict get $found $name] {
                    if {[lindex $edge 0] eq "rise"} {
                        lappend risen [lindex $edge 1]
                    }
                }
            }
            incr dac [expr {abs([llength $risen] - 1)}]
            lappend firsts [expr {[llength $risen] ? [lindex $risen 0] : Inf}]
        }
        set bit [expr {[decisions::value_at $times [dict get $waves bit] [expr {($begin + $end) / 2.0}]] > $half}]
        lassign $firsts da db
        if {$da < Inf && $db < Inf && ($da < $db) != $bit} {
            incr dac
        }
        set overlap 0
        while {$index < [llength $times] && [lindex $times $index] < $begin} {
            incr index
        }
        for {set i $index} {$i < [llength $times] && [lindex $times $i] < $end} {incr i} {
            if {[lindex $da_wave $i] > $half && [lindex $db_wave $i] > $half} {
                set overlap 1
                break
            }
        }
        incr dac $overlap
        lappend cycles [dict create start $begin chopper_faults $chopper dac_faults $dac edges $found]
    }
    return $cycles
}

# figures of one run, with a line for each wrong step and each cycle with a switching fault
proc steps::measure {folder {report stderr}} {
    set judged [judge [read_cycles [file join $folder steps.txt]]]
    set windows [switching [read_switching [file join $folder switching.txt]] \
        [dict get $judged first] [dict get $judged last]]
    if {[llength $windows] < [dict get $judged steps] - 1} {
        error "steps: the switching record holds [llength $windows] clock cycles for [dict get $judged steps] steps"
    }
    set chopper 0
    set dac 0
    foreach window $windows {
        incr chopper [dict get $window chopper_faults]
        incr dac [dict get $window dac_faults]
    }

    # where each wrong step and each switching fault falls, for the log
    foreach wrong [dict get $judged wrong] {
        lassign $wrong k from to step expected
        puts $report [format "steps: wrong step %d from %.3f us, %+.4f V against %+.4f V" \
            $k [expr {$from * 1e6}] $step $expected]
    }
    foreach window $windows {
        if {[dict get $window chopper_faults] || [dict get $window dac_faults]} {
            set events {}
            dict for {name found} [dict get $window edges] {
                foreach edge $found {
                    lassign $edge direction t
                    lappend events [list $t $name $direction]
                }
            }
            set edges {}
            foreach event [lsort -real -index 0 $events] {
                lassign $event t name direction
                lappend edges [format "%s %s %.1f ns" $name $direction [expr {$t * 1e9}]]
            }
            puts $report [format "steps: cycle from %.3f us, %d chopper and %d dac faults: %s" \
                [expr {[dict get $window start] * 1e6}] [dict get $window chopper_faults] \
                [dict get $window dac_faults] [join $edges ", "]]
        }
    }
    return [dict create steps [dict get $judged steps] wrong_steps [llength [dict get $judged wrong]] \
        worst_step_error_pct [expr {100.0 * [dict get $judged worst]}] chopper_faults $chopper dac_faults $dac]
}

if {[info exists argv0] && [file tail $argv0] eq "steps.tcl"} {
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: steps.tcl FOLDER (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {steps::measure $folder} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        if {$name eq "worst_step_error_pct"} {
            puts [format "%s = %.3f" $name $value]
        } else {
            puts "$name = $value"
        }
    }
}
