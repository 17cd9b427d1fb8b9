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

removeDirectory pm_scratch
cleanupTests
