package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts phase_margin.tcl]
set cases [file join $here cases]

# closed loop of L(s) = wn^2 / (s (s + 2 zeta wn)), stepped by explicit integration
proc simulate {zeta wn amplitude offset duration path} {
    set dt [expr {$duration / 200000.0}]
    set y 0.0
    set dy 0.0
    set fd [open $path w]
    for {set i 0} {$i <= 200000} {incr i} {
        if {$i % 400 == 0} {
            puts $fd [format "%.9e %.9e" [expr {$i * $dt}] [expr {$offset + $amplitude * $y}]]
        }
        set ddy [expr {$wn * $wn * (1.0 - $y) - 2.0 * $zeta * $wn * $dy}]
        set dy [expr {$dy + $ddy * $dt}]
        set y [expr {$y + $dy * $dt}]
    }
    close $fd
    return $path
}

# phase margin of the same open loop at its unity-gain frequency
proc expected {zeta} {
    set low 0.0
    set high 10.0
    for {set i 0} {$i < 80} {incr i} {
        set wc [expr {0.5 * ($low + $high)}]
        if {1.0 / ($wc * sqrt($wc * $wc + 4.0 * $zeta * $zeta)) > 1.0} {
            set low $wc
        } else {
            set high $wc
        }
    }
    expr {90.0 - atan($wc / (2.0 * $zeta)) * 180.0 / acos(-1.0)}
}

# a fast first-order part (charge sharing through a switch) ahead of a slower
# second-order loop, as the loop bench records; a falling step of 30 mV
proc mixed {fast zeta path} {
    set fd [open $path w]
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-10}]
        set y [expr {$fast * (1.0 - exp(-$t / 0.5e-9)) + (1.0 - $fast) * [pm::model $zeta [expr {$t * 5e7}]]}]
        puts $fd [format "%.9e %.9e" $t [expr {0.8 - 0.03 * $y}]]
    }
    close $fd
    return $path
}

# damping of the second-order loop that overshoots by this fraction, by bisection
proc damping {overshoot} {
    set low 0.0
    set high 1.0
    for {set i 0} {$i < 80} {incr i} {
        set zeta [expr {0.5 * ($low + $high)}]
        if {exp(-acos(-1.0) * $zeta / sqrt(1.0 - $zeta * $zeta)) > $overshoot} {
            set low $zeta
        } else {
            set high $zeta
        }
    }
    return $zeta
}

set scratch [makeDirectory pm_scratch]

test pm-known-low {zeta 0.3 gives about 33 degrees} -body {
    set path [simulate 0.3 1e7 0.2 0.9 3e-6 [file join $scratch a.txt]]
    set margin [lindex [pm::from_record $path] 0]
    expr {abs($margin - [expected 0.3]) < 1.5}
} -result 1

test pm-known-mid {zeta 0.6, a falling step, gives about 59 degrees} -body {
    set path [simulate 0.6 2e7 -0.05 1.1 1e-6 [file join $scratch b.txt]]
    set margin [lindex [pm::from_record $path] 0]
    list [expr {abs($margin - [expected 0.6]) < 1.5}] [expr {abs($margin - [expected 0.3]) > 10}]
} -result {1 1}

test pm-known-overdamped {zeta 2 gives about 86 degrees} -body {
    set path [simulate 2.0 5e6 0.01 0.45 8e-6 [file join $scratch c.txt]]
    set margin [lindex [pm::from_record $path] 0]
    expr {abs($margin - [expected 2.0]) < 1.5}
} -result 1

test pm-time-scale {a thousand times slower gives the same margin} -body {
    set fast [lindex [pm::from_record [simulate 0.45 1e7 0.1 0 3e-6 [file join $scratch d.txt]]] 0]
    set slow [lindex [pm::from_record [simulate 0.45 1e4 0.1 0 3e-3 [file join $scratch e.txt]]] 0]
    expr {abs($fast - $slow) < 0.5}
} -result 1

test pm-worst-both-orders {the worst of two loops is the smaller, in either order} -body {
    set low [simulate 0.3 1e7 0.1 0 3e-6 [file join $scratch f.txt]]
    set high [simulate 1.0 1e7 0.1 0 3e-6 [file join $scratch g.txt]]
    set one [pm::worst [list $low $high]]
    set two [pm::worst [list $high $low]]
    list [expr {$one == $two}] [expr {abs($one - [expected 0.3]) < 1.5}]
} -result {1 1}

test pm-flat {a record with no step fails} -body {
    pm::from_record [file join $cases step_flat.txt]
} -returnCodes error -match glob -result {pm: no step*}

test pm-missing {a missing record fails} -body {
    pm::from_record [file join $cases no_such_step.txt]
} -returnCodes error -match glob -result {pm: no record*}

test pm-garbled {a garbled line fails} -body {
    pm::from_record [file join $cases step_garbled.txt]
} -returnCodes error -match glob -result {pm: unparsed line*}

test pm-no-records {a loop with no records fails} -body {
    pm::worst {}
} -returnCodes error -result {pm: no records}

test pm-known-half {zeta 0.5 still gives its margin, about 52 degrees, and not as a bound} -body {
    set path [simulate 0.5 1e7 0.1 0.8 3e-6 [file join $scratch h.txt]]
    lassign [pm::from_record $path] margin zeta residual how
    list [expr {abs($margin - [expected 0.5]) < 1.5}] [expr {$how in {fit overshoot}}]
} -result {1 1}

test pm-bound-damped {a heavily damped step comes out as the bound at the top of the range} -body {
    set path [simulate 40.0 1e7 0.1 0.8 1e-4 [file join $scratch i.txt]]
    lassign [pm::from_record $path] margin zeta residual how
    list [format %.2f $margin] [format %.2f [expected 20.0]] $how
} -result {89.96 89.96 bound}

test pm-bound-words {the words for a bound say that it is one} -body {
    set path [simulate 40.0 1e7 0.1 0.8 1e-4 [file join $scratch j.txt]]
    pm::describe ota1_pm_deg [pm::pick [pm::read_all [list $path]]]
} -match glob -result {ota1_pm_deg is a lower bound, not a measured margin: *top of its damping range (zeta 20)*}

test pm-ceiling {a fit at the bottom of the range prints 0, not its upper bound} -body {
    set path [simulate 0.04 1e7 0.1 0 1.5e-5 [file join $scratch k.txt]]
    lassign [pm::from_record $path] margin zeta residual how
    list $margin $how [string match "*at most 5.7? deg" [pm::describe ota2_cm_pm_deg [pm::pick [pm::read_all [list $path]]]]]
} -result {0.0 ceiling 1}

test pm-overshoot-known {the overshoot of zeta 0.3 is 37.2% and gives back its damping} -body {
    set path [simulate 0.3 1e7 -0.2 0.9 3e-6 [file join $scratch l.txt]]
    lassign [pm::read_record $path] times values
    set overshoot [pm::overshoot $values]
    list [expr {abs($overshoot - 0.372) < 0.003}] [expr {abs([pm::overshoot_zeta $overshoot] - 0.3) < 0.005}]
} -result {1 1}

test pm-overshoot-caps {a fit that reaches the top of the range is capped by the record's own overshoot} -body {
    set path [mixed 0.5 0.3 [file join $scratch m.txt]]
    lassign [pm::from_record $path] margin zeta residual how overshoot
    set wanted [expected [damping [expr {0.5 * exp(-acos(-1.0) * 0.3 / sqrt(0.91))}]]]
    list [format %.0f $zeta] $how [expr {abs($overshoot - 0.186) < 0.003}] [expr {abs($margin - $wanted) < 1.0}] [expr {$margin < 60}]
} -result {20 overshoot 1 1 1}

test pm-worst-bound-both-orders {a measured margin beats a bound above it, in either order} -body {
    set bound [simulate 40.0 1e7 0.1 0.8 1e-4 [file join $scratch n.txt]]
    set value [simulate 0.3 1e7 0.1 0.8 3e-6 [file join $scratch o.txt]]
    set one [pm::pick [pm::read_all [list $bound $value]]]
    set two [pm::pick [pm::read_all [list $value $bound]]]
    list [expr {[lindex $one 0] == [lindex $two 0]}] [expr {abs([lindex $one 0] - [expected 0.3]) < 1.5}] \
        [file tail [lindex $one end]] [file tail [lindex $two end]]
} -result {1 1 o.txt o.txt}

test pm-script-log {the script prints each figure, and says in words which one is a bound} -setup {
    set folder [makeDirectory pm_run]
} -body {
    simulate 40.0 1e7 0.1 0.8 1e-4 [file join $folder ota1_pm_deg.p1c1.txt]
    simulate 0.5 1e7 0.1 0.8 3e-6 [file join $folder ota2_pm_deg.p1c1.txt]
    mixed 0.5 0.3 [file join $folder ota1_cm_pm_deg.p1c1.txt]
    simulate 0.3 1e7 -0.05 0.8 3e-6 [file join $folder ota2_cm_pm_deg.p1c1.txt]
    set log [exec [info nameofexecutable] [file join $here .. scripts phase_margin.tcl] $folder]
    set lines [split $log \n]
    set found {}
    foreach figure {ota1_pm_deg ota2_pm_deg ota1_cm_pm_deg ota2_cm_pm_deg} {
        set at [lsearch -glob $lines "$figure = *"]
        regexp {^\S+ = (\d+\.\d\d)$} [lindex $lines $at] -> value
        set words [lindex $lines [expr {$at + 1}]]
        foreach {pattern reading} {"* is a lower bound, not a measured margin: *" bound "* is taken from the *% overshoot of *" overshoot "* is the margin of the second-order fit of *" fit} {
            if {[string match "$figure$pattern" $words]} {
                break
            }
            set reading none
        }
        lappend found [format %.0f $value] $reading
    }
    set found
} -cleanup {
    removeDirectory pm_run
} -result {90 bound 52 overshoot 49 overshoot 33 overshoot}

test pm-no-overshoot-zeta {a damping from no overshoot fails} -body {
    pm::overshoot_zeta 0.0
} -returnCodes error -result {pm: no overshoot to take a damping from}

removeDirectory pm_scratch
cleanupTests
