#!/usr/bin/env tclsh
# comparator decisions and chopper swaps of a whole-modulator run

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval decisions {
    # x2 is taken this long before the comparator clock rises
    variable lead 1e-9
    # decisions on a smaller |x2| are not judged
    variable floor 0.01
    # bit must have settled this long after the comparator clock falls
    variable hold 2e-9
    # the chopper swaps once within this time of the comparator clock rising
    variable swap 100e-9
}

# wrdata rows: time ckc time bit time x2 time ch1
proc decisions::read_record {path} {
    set rows [record::read_rows $path 8 decisions]
    set times {}
    set ckc {}
    set bit {}
    set x2 {}
    set chop {}
    set previous -Inf
    foreach row $rows {
        lassign $row time clock - level - state - phase
        if {$time < $previous} {
            error "decisions: time runs back at $time in $path"
        }
        set previous $time
        lappend times $time
        lappend ckc $clock
        lappend bit $level
        lappend x2 $state
        lappend chop $phase
    }
    if {[llength $times] < 2} {
        error "decisions: $path holds too few samples"
    }
    return [list $times $ckc $bit $x2 $chop]
}

# times at which a waveform crosses a level, rising or falling
proc decisions::crossings {times values level direction} {
    set found {}
    for {set k 1} {$k < [llength $values]} {incr k} {
        set before [lindex $values [expr {$k - 1}]]
        set after [lindex $values $k]
        if {$direction eq "rise"} {
            set crossed [expr {$before < $level && $after >= $level}]
        } else {
            set crossed [expr {$before >= $level && $after < $level}]
        }
        if {$crossed} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            lappend found [expr {$t0 + ($level - $before) * ($t1 - $t0) / ($after - $before)}]
        }
    }
    return $found
}

# linear interpolation, the first index at or after time t carried as a hint
proc decisions::value_at {times values t} {
    set count [llength $times]
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    set low 0
    set high [expr {$count - 1}]
    if {$t >= [lindex $times $high]} {
        return [lindex $values $high]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# counts of decisions, wrong decisions, bit changes outside the decision windows, and chopper
# swaps that are missing from a cycle or fall outside the time after its decision
# decision windows, from each rise of the comparator clock to its fall plus the hold time; the
# comparator starts to evaluate early on a slow clock edge, so a window opens and closes at a
# tenth of the rail
proc decisions::windows {times ckc rail path} {
    variable hold
    set rises [crossings $times $ckc [expr {$rail / 10.0}] rise]
    set falls [crossings $times $ckc [expr {$rail / 10.0}] fall]
    set windows {}
    foreach rise $rises {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            break
        }
        lappend windows [list $rise [expr {$fall + $hold}]]
    }
    if {[llength $windows] == 0} {
        error "decisions: no whole comparator pulse in $path"
    }
    return $windows
}

# the decisions whose windows lie wholly inside the record: for each, x2 taken the lead time
# before its window opens and the bit as the window closes (1 or 0)
proc decisions::states {times bit x2 half windows} {
    variable lead
    set end [lindex $times end]
    set taken {}
    foreach window $windows {
        lassign $window start stop
        if {$stop > $end} {
            break
        }
        set state [value_at $times $x2 [expr {$start - $lead}]]
        lappend taken [list $state [expr {[value_at $times $bit $stop] > $half}]]
    }
    return $taken
}

# the same, from a record on disk
proc decisions::taken {path} {
    lassign [read_record $path] times ckc bit x2 chop
    set rail [record::rail $ckc "decisions: the comparator clock never rises in $path"]
    return [states $times $bit $x2 [expr {$rail / 2.0}] [windows $times $ckc $rail $path]]
}

proc decisions::count {path} {
    variable floor
    variable swap
    lassign [read_record $path] times ckc bit x2 chop
    set rail [record::rail $ckc "decisions: the comparator clock never rises in $path"]
    set half [expr {$rail / 2.0}]
    set windows [windows $times $ckc $rail $path]

    set end [lindex $times end]
    set taken [states $times $bit $x2 $half $windows]
    set judged [llength $taken]
    set wrong 0
    foreach pair $taken {
        lassign $pair state decision
        if {abs($state) > $floor && $decision != ($state > 0)} {
            incr wrong
        }
    }

    # changes of bit from the first decision on
    set late 0
    set first [lindex $windows 0 0]
    foreach direction {rise fall} {
        foreach t [crossings $times $bit $half $direction] {
            if {$t < $first} {
                continue
            }
            set inside 0
            foreach window $windows {
                lassign $window start stop
                if {$t >= $start && $t <= $stop} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                incr late
            }
        }
    }

    # chopper swaps: one in each judged cycle, none anywhere else
    set swaps [lsort -real [concat [crossings $times $chop $half rise] [crossings $times $chop $half fall]]]
    set stray 0
    foreach t $swaps {
        if {$t < $first} {
            continue
        }
        set inside 0
        foreach window $windows {
            set start [lindex $window 0]
            if {$t >= $start && $t <= $start + $swap} {
                set inside 1
                break
            }
        }
        if {!$inside} {
            incr stray
        }
    }
    foreach window [lrange $windows 0 [expr {$judged - 1}]] {
        set start [lindex $window 0]
        if {$start + $swap > $end} {
            break
        }
        set found 0
        foreach t $swaps {
            if {$t >= $start && $t <= $start + $swap} {
                incr found
            }
        }
        if {$found != 1} {
            incr stray [expr {abs($found - 1)}]
        }
    }
    return [dict create decisions $judged wrong_decisions $wrong late_bit_changes $late chopper_faults $stray]
}

# counts summed over the records named, or over every decisions*.txt of the run
proc decisions::total {paths} {
    if {[llength $paths] == 0} {
        error "decisions: no record to count"
    }
    set sums [dict create decisions 0 wrong_decisions 0 late_bit_changes 0 chopper_faults 0]
    foreach path $paths {
        dict for {name value} [count $path] {
            dict incr sums $name $value
        }
    }
    return $sums
}

if {[info exists argv0] && [file tail $argv0] eq "decisions.tcl"} {
    if {[llength $argv] > 0} {
        set paths $argv
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set paths [lsort [glob -nocomplain -directory $env(SIGNOFF_DIR) decisions*.txt]]
    } else {
        puts stderr "usage: decisions.tcl RECORD... (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {decisions::total $paths} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}
