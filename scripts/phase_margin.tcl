#!/usr/bin/env tclsh
# phase margin of a feedback loop from its closed-loop step response, by a
# second-order fit: damping from the shape, time scale from the 50% crossing

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval pm {
    variable zeta_low 0.05
    variable zeta_high 20.0

    # an overshoot below this fraction of the step is taken as none: settling
    # tails and the simulator's tolerance leave a few parts in 1e5 in every record
    variable overshoot_floor 1e-3
}

# unit step response of wn^2/(s^2 + 2 zeta wn s + wn^2) at normalised time x = wn t
proc pm::model {zeta x} {
    if {$x <= 0} {
        return 0.0
    }
    if {abs($zeta - 1.0) < 1e-6} {
        return [expr {1.0 - exp(-$x) * (1.0 + $x)}]
    }
    if {$zeta < 1.0} {
        set wd [expr {sqrt(1.0 - $zeta * $zeta)}]
        return [expr {1.0 - exp(-$zeta * $x) * (cos($wd * $x) + $zeta / $wd * sin($wd * $x))}]
    }
    set root [expr {sqrt($zeta * $zeta - 1.0)}]
    set s1 [expr {-$zeta + $root}]
    set s2 [expr {-$zeta - $root}]
    return [expr {1.0 - ($s2 * exp($s1 * $x) - $s1 * exp($s2 * $x)) / ($s2 - $s1)}]
}

# phase margin of the two-pole loop whose closed loop has this damping
proc pm::margin {zeta} {
    set z2 [expr {$zeta * $zeta}]
    set ratio [expr {sqrt(sqrt(1.0 + 4.0 * $z2 * $z2) - 2.0 * $z2)}]
    return [expr {atan2(2.0 * $zeta, $ratio) * 180.0 / acos(-1.0)}]
}

# damping of the second-order closed loop whose step overshoots by this fraction
proc pm::overshoot_zeta {overshoot} {
    if {$overshoot <= 0.0} {
        error "pm: no overshoot to take a damping from"
    }
    if {$overshoot >= 1.0} {
        return 0.0
    }
    set decrement [expr {-log($overshoot)}]
    return [expr {$decrement / sqrt(acos(-1.0) ** 2 + $decrement ** 2)}]
}

# first time at which a sampled curve reaches a level, by interpolation
proc pm::crossing {times values level} {
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$previous_v < $level && $v >= $level} {
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "pm: the response never reaches [format %.2f $level] of its step"
}

proc pm::model_crossing {zeta level} {
    set low 0.0
    set high 1.0
    while {[model $zeta $high] < $level} {
        set high [expr {$high * 2.0}]
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[model $zeta $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc pm::read_record {path} {
    set times {}
    set values {}
    foreach row [record::read_rows $path 2 pm] {
        lassign $row t v
        lappend times $t
        lappend values $v
    }
    if {[llength $times] < 50} {
        error "pm: $path holds [llength $times] samples, too few for a fit"
    }
    return [list $times $values]
}

# step of a record from its first value to the mean of its last tenth
proc pm::step {values} {
    set count [llength $values]
    set start [lindex $values 0]
    set span [expr {max(abs([tcl::mathfunc::max {*}$values]), abs([tcl::mathfunc::min {*}$values]))}]
    set tail [lrange $values [expr {$count - $count / 10}] end]
    set final [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    set step [expr {$final - $start}]
    if {abs($step) < 1e-9 || abs($step) < 1e-4 * $span} {
        error "pm: no step in the record"
    }
    return $step
}

# largest excursion past the final value over the whole record, as a fraction of the step
proc pm::overshoot {values} {
    set step [step $values]
    set start [lindex $values 0]
    set peak 0.0
    foreach v $values {
        set peak [expr {max($peak, ($v - $start) / $step - 1.0)}]
    }
    return $peak
}

# the record starts right after the step; the fit covers twenty times the
# time to half the step, so that a slow settling tail after the loop's own
# response (charge sharing through the switches) does not decide the damping
proc pm::fit {times values} {
    variable zeta_low
    variable zeta_high
    set start [lindex $values 0]
    set t0 [lindex $times 0]
    set span [expr {max(abs([tcl::mathfunc::max {*}$values]), abs([tcl::mathfunc::min {*}$values]))}]

    # time scale from the whole record first
    set step [step $values]
    set shifted {}
    set normal {}
    foreach t $times v $values {
        lappend shifted [expr {$t - $t0}]
        lappend normal [expr {($v - $start) / $step}]
    }
    set t50 [crossing $shifted $normal 0.5]

    # the window and its own final value
    set window [expr {20.0 * $t50}]
    set times_in {}
    set values_in {}
    foreach t $shifted v $values {
        if {$t > $window} {
            break
        }
        lappend times_in $t
        lappend values_in $v
    }
    set inside [llength $values_in]
    if {$inside < 40} {
        error "pm: only $inside samples before twenty times the half-step time, too few for a fit"
    }
    set last [lrange $values_in [expr {$inside - $inside / 4}] end]
    set final [expr {[tcl::mathop::+ {*}$last] / double([llength $last])}]
    set step [expr {$final - $start}]
    if {abs($step) < 1e-4 * $span} {
        error "pm: no step in the fitted window"
    }
    set normal {}
    foreach v $values_in {
        lappend normal [expr {($v - $start) / $step}]
    }
    set t50 [crossing $times_in $normal 0.5]

    set best_k {}
    set best_cost {}
    for {set k 0} {$k <= 400} {incr k} {
        set zeta [expr {$zeta_low * pow($zeta_high / $zeta_low, $k / 400.0)}]
        set wn [expr {[model_crossing $zeta 0.5] / $t50}]
        set cost 0.0
        foreach t $times_in g $normal {
            set cost [expr {$cost + pow($g - [model $zeta [expr {$wn * $t}]], 2)}]
        }
        if {$best_cost eq {} || $cost < $best_cost} {
            set best_cost $cost
            set best_k $k
        }
    }
    set edge {}
    if {$best_k == 0} {
        set edge low
    } elseif {$best_k == 400} {
        set edge high
    }
    set best_zeta [expr {$zeta_low * pow($zeta_high / $zeta_low, $best_k / 400.0)}]
    return [list $best_zeta [expr {sqrt($best_cost / $inside)}] $edge]
}

# margin, fitted damping, rms misfit, how the margin was read and overshoot of
# one record. The margin is never above what the record shows: a fit at the top
# of the damping range is a lower bound, one at the bottom an upper bound that is
# printed as 0, and an overshoot past the final value caps the margin at that of
# a second-order loop with the same overshoot.
proc pm::from_record {path} {
    variable overshoot_floor
    lassign [read_record $path] times values
    lassign [fit $times $values] zeta residual edge
    set overshoot [overshoot $values]
    set fitted [margin $zeta]
    set capped $fitted
    if {$overshoot >= $overshoot_floor} {
        set capped [expr {min($fitted, [margin [overshoot_zeta $overshoot]])}]
    }
    if {$edge eq "low"} {
        return [list 0.0 $zeta $residual ceiling $overshoot]
    }
    if {$capped < $fitted} {
        return [list $capped $zeta $residual overshoot $overshoot]
    }
    if {$edge eq "high"} {
        return [list $fitted $zeta $residual bound $overshoot]
    }
    return [list $fitted $zeta $residual fit $overshoot]
}

# each record's reading, with its path
proc pm::read_all {paths} {
    if {[llength $paths] == 0} {
        error "pm: no records"
    }
    set results {}
    foreach path $paths {
        lappend results [linsert [from_record $path] end $path]
    }
    return $results
}

# the lowest of the readings; the first one wins a tie
proc pm::pick {results} {
    set worst {}
    foreach result $results {
        if {$worst eq {} || [lindex $result 0] < [lindex $worst 0]} {
            set worst $result
        }
    }
    return $worst
}

# worst margin over the records of one loop
proc pm::worst {paths} {
    lindex [pick [read_all $paths]] 0
}

# the words that go with a figure, saying how it was read
proc pm::describe {figure judged} {
    variable zeta_low
    variable zeta_high
    variable overshoot_floor
    lassign $judged value zeta residual how overshoot path
    set record [file tail $path]
    set misfit [format "rms misfit %.3f" $residual]
    switch -- $how {
        fit {
            return [format "%s is the margin of the second-order fit of %s (zeta %.3f, %s)" \
                $figure $record $zeta $misfit]
        }
        overshoot {
            return [format "%s is taken from the %.2f%% overshoot of %s, below the margin of its second-order fit (zeta %.3f, %s)" \
                $figure [expr {100.0 * $overshoot}] $record $zeta $misfit]
        }
        bound {
            return [format "%s is a lower bound, not a measured margin: the fit of %s reached the top of its damping range (zeta %g) and the record overshoots by less than %g%%" \
                $figure $record $zeta_high [expr {100.0 * $overshoot_floor}]]
        }
        ceiling {
            return [format "%s is printed as 0: the fit of %s reached the bottom of its damping range (zeta %g), so the margin is at most %.2f deg" \
                $figure $record $zeta_low [margin $zeta_low]]
        }
    }
    error "pm: unknown reading '$how'"
}

# each figure named in the record files: FIGURE.STATE.txt in the run folder
if {[info exists argv0] && [file tail $argv0] eq "phase_margin.tcl"} {
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: phase_margin.tcl FOLDER (or SIGNOFF_DIR set)"
        exit 2
    }
    set status 0
    foreach figure {ota1_pm_deg ota2_pm_deg ota1_cm_pm_deg ota2_cm_pm_deg} {
        set paths [lsort [glob -nocomplain -directory $folder $figure.*.txt]]
        if {[catch {pm::read_all $paths} results]} {
            puts stderr "$figure: $results"
            set status 1
            continue
        }
        foreach result $results {
            lassign $result value zeta residual how overshoot path
            puts [format "  %s: %.2f deg (%s), zeta %.3f, rms misfit %.3f, overshoot %.2f%%" \
                [file tail $path] $value $how $zeta $residual [expr {100.0 * $overshoot}]]
        }
        set judged [pm::pick $results]
        puts [format "%s = %.2f" $figure [lindex $judged 0]]
        puts [pm::describe $figure $judged]
    }
    exit $status
}
