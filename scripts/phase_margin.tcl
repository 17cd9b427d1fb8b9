#!/usr/bin/env tclsh
# phase margin of a feedback loop from its closed-loop step response, by a
# second-order fit: damping from the shape, time scale from the 50% crossing

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval pm {}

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

# the record starts right after the step; the fit covers twenty times the
# time to half the step, so that a slow settling tail after the loop's own
# response (charge sharing through the switches) does not decide the damping
proc pm::fit {times values} {
    set count [llength $values]
    set start [lindex $values 0]
    set t0 [lindex $times 0]
    set span [expr {max(abs([tcl::mathfunc::max {*}$values]), abs([tcl::mathfunc::min {*}$values]))}]

    # time scale from the whole record first
    set tail [lrange $values [expr {$count - $count / 10}] end]
    set final [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    set step [expr {$final - $start}]
    if {abs($step) < 1e-9 || abs($step) < 1e-4 * $span} {
        error "pm: no step in the record"
    }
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

    set best_zeta {}
    set best_cost {}
    for {set k 0} {$k <= 400} {incr k} {
        set zeta [expr {0.05 * pow(400.0, $k / 400.0)}]
        set wn [expr {[model_crossing $zeta 0.5] / $t50}]
        set cost 0.0
        foreach t $times_in g $normal {
            set cost [expr {$cost + pow($g - [model $zeta [expr {$wn * $t}]], 2)}]
        }
        if {$best_cost eq {} || $cost < $best_cost} {
            set best_cost $cost
            set best_zeta $zeta
        }
    }
    return [list $best_zeta [expr {sqrt($best_cost / $inside)}]]
}

proc pm::from_record {path} {
    lassign [read_record $path] times values
    lassign [fit $times $values] zeta residual
    return [list [margin $zeta] $zeta $residual]
}

# worst margin over the records of one loop
proc pm::worst {paths} {
    if {[llength $paths] == 0} {
        error "pm: no records"
    }
    set worst {}
    foreach path $paths {
        set margin [lindex [from_record $path] 0]
        if {$worst eq {} || $margin < $worst} {
            set worst $margin
        }
    }
    return $worst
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
        if {[catch {pm::worst $paths} worst]} {
            puts stderr "$figure: $worst"
            set status 1
            continue
        }
        puts [format "%s = %.2f" $figure $worst]
    }
    exit $status
}
