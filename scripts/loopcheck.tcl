# integrator steps and clock phases of a whole-modulator run, against what the loop must never do

source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval loopcheck {
    # x1 steps by g1 * (u - v * vref), x2 by g2 * (x1 - b2 * v * vref), v = +1 with bit high
    variable nominal {g1 0.2 g2 0.5 b2 0.4}
    # a fitted gain further than this factor from nominal means the record is wrong
    variable spread 1.5
    # a step whose residual exceeds this fraction of the fitted dac step is a fault
    variable tolerance 0.01
    # fewer cycles than this are not judged
    variable least 8
    # bit and chop must lie this close to 0 or 1
    variable slack 0.1
    # on and fully on, as fractions of the supply
    variable low 0.1
    variable high 0.9
}

# 0 or 1 from a logic column
proc loopcheck::logic {value what path} {
    variable slack
    if {abs($value) <= $slack} {
        return 0
    }
    if {abs($value - 1.0) <= $slack} {
        return 1
    }
    error "loopcheck: $what $value is neither 0 nor 1 in $path"
}

# wrdata rows against the cycle index: k bit k x1 k x2 k u k vref k chop
proc loopcheck::read_steps {path} {
    variable least
    set names {bit x1 x2 u vref chop}
    foreach name $names {
        set column($name) {}
    }
    set k 0
    foreach row [record::read_rows $path 12 loopcheck] {
        foreach {index value} $row name $names {
            if {$index != $k} {
                error "loopcheck: cycle index $index in row $k of $path"
            }
            if {$name in {bit chop}} {
                set value [logic $value $name $path]
            }
            lappend column($name) $value
        }
        incr k
    }
    if {$k < $least} {
        error "loopcheck: $path holds $k cycles, fewer than $least"
    }
    return [array get column]
}

# least-squares coefficients of the regressor rows against the targets
proc loopcheck::solve {rows targets what} {
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows target $targets {
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $row $i]
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $ri * [lindex $row $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + $ri * $target}]
        }
    }

    # the pivot test runs on equations scaled to a unit diagonal, so it does not depend on units
    for {set i 0} {$i < $n} {incr i} {
        if {$a($i,$i) <= 0.0} {
            error "loopcheck: the $what fit is undetermined, regressor $i is zero throughout"
        }
        set scale($i) [expr {1.0 / sqrt($a($i,$i))}]
    }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set a($i,$j) [expr {$a($i,$j) * $scale($i) * $scale($j)}]
        }
        set a($i,$n) [expr {$a($i,$n) * $scale($i)}]
    }

    # gauss-jordan with partial pivoting
    for {set c 0} {$c < $n} {incr c} {
        set best $c
        for {set i $c} {$i < $n} {incr i} {
            if {abs($a($i,$c)) > abs($a($best,$c))} {
                set best $i
            }
        }
        if {abs($a($best,$c)) < 1e-9} {
            error "loopcheck: the $what fit is undetermined (singular normal equations)"
        }
        for {set j 0} {$j <= $n} {incr j} {
            set swap $a($c,$j)
            set a($c,$j) $a($best,$j)
            set a($best,$j) $swap
        }
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $c} {
                continue
            }
            set factor [expr {$a($i,$c) / $a($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($c,$j)}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $n} {incr i} {
        lappend coefficients [expr {$a($i,$n) / $a($i,$i) * $scale($i)}]
    }
    return $coefficients
}

# a fitted gain within the spread of its nominal value
proc loopcheck::plausible {name value nominal} {
    variable spread
    if {$value < $nominal / $spread || $value > $nominal * $spread} {
        error [format "loopcheck: fitted %s = %.4g is off its nominal %g by more than a factor %g" \
            $name $value $nominal $spread]
    }
}

# fit of both integrators over the run, with the steps whose residual exceeds the tolerance
proc loopcheck::steps {cycles} {
    variable nominal
    variable tolerance
    foreach name {bit x1 x2 u vref chop} {
        set $name [dict get $cycles $name]
    }

    # regressors of each step from cycle k to k + 1
    set rows1 {}
    set rows2 {}
    set steps1 {}
    set steps2 {}
    for {set k 0} {$k + 1 < [llength $bit]} {incr k} {
        set v [expr {[lindex $bit $k] ? 1.0 : -1.0}]
        set s [expr {[lindex $chop $k] ? 1.0 : -1.0}]
        set dac [expr {$v * [lindex $vref $k]}]
        lappend rows1 [list [expr {[lindex $u $k] - $dac}] 1.0 $s]
        lappend rows2 [list [lindex $x1 $k] [expr {-$dac}] 1.0 $s]
        lappend steps1 [expr {[lindex $x1 [expr {$k + 1}]] - [lindex $x1 $k]}]
        lappend steps2 [expr {[lindex $x2 [expr {$k + 1}]] - [lindex $x2 $k]}]
    }

    # bits that alternate in step with chop make u - v * vref a mix of the offset and chopper
    # regressors, and the fit then fails rather than guess
    lassign [solve $rows1 $steps1 x1] g1 o1 c1
    plausible g1 $g1 [dict get $nominal g1]
    lassign [solve $rows2 $steps2 x2] p2 q2 o2 c2
    plausible g2 $p2 [dict get $nominal g2]
    plausible g2*b2 $q2 [expr {[dict get $nominal g2] * [dict get $nominal b2]}]

    # residuals against the fitted dac step of each cycle
    set result [dict create g1 $g1 o1 $o1 c1 $c1 p2 $p2 q2 $q2 o2 $o2 c2 $c2 steps [llength $steps1]]
    foreach which {1 2} gain [list $g1 $q2] coefficients [list [list $g1 $o1 $c1] [list $p2 $q2 $o2 $c2]] {
        set faulty {}
        set worst 0.0
        set k 0
        foreach row [set rows$which] step [set steps$which] {
            set fit 0.0
            foreach x $row c $coefficients {
                set fit [expr {$fit + $x * $c}]
            }
            set size [expr {abs($gain * [lindex $vref $k])}]
            if {$size == 0.0} {
                error "loopcheck: no dac step at cycle $k"
            }
            set share [expr {abs($step - $fit) / $size}]
            set worst [expr {max($worst, $share)}]
            if {$share > $tolerance} {
                lappend faulty $k
            }
            incr k
        }
        dict set result step_faults_x$which [llength $faulty]
        dict set result faulty_x$which $faulty
        dict set result worst_x$which $worst
    }
    return $result
}

# wrdata rows against time: t clk t ck1 t ck1d t ck2 t ck2d t ckc t ch1 t ch2 t da t db
proc loopcheck::read_phases {path} {
    set names {clk ck1 ck1d ck2 ck2d ckc ch1 ch2 da db}
    set times {}
    foreach name $names {
        set wave($name) {}
    }
    set previous -Inf
    foreach row [record::read_rows $path 20 loopcheck] {
        set time [lindex $row 0]
        foreach {t value} $row name $names {
            if {$t != $time} {
                error "loopcheck: time columns disagree at $time in $path"
            }
            lappend wave($name) $value
        }
        if {$time < $previous} {
            error "loopcheck: time runs back at $time in $path"
        }
        set previous $time
        lappend times $time
    }
    return [dict create times $times {*}[array get wave]]
}

# time at which the segment from (t0, v0) to (t1, v1) passes level
proc loopcheck::cross {t0 v0 t1 v1 level} {
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# stretches above low as {on full off}: full is the first pass through high, Inf if none;
# -Inf and Inf mark a stretch already on at the start of the record or still on at its end
proc loopcheck::pulses {times values low high} {
    set found {}
    set on ""
    set t0 -Inf
    set v0 0.0
    foreach t1 $times v1 $values {
        if {$on eq "" && $v1 > $low} {
            set on [expr {$t0 == -Inf ? -Inf : [cross $t0 $v0 $t1 $v1 $low]}]
            set full Inf
        }
        if {$on ne "" && $full == Inf && $v1 > $high} {
            set full [expr {$t0 == -Inf ? -Inf : [cross $t0 $v0 $t1 $v1 $high]}]
        }
        if {$on ne "" && $v1 <= $low} {
            lappend found [list $on $full [cross $t0 $v0 $t1 $v1 $low]]
            set on ""
        }
        set t0 $t1
        set v0 $v1
    }
    if {$on ne ""} {
        lappend found [list $on $full Inf]
    }
    return $found
}

# 1 if a stretch of one list overlaps a stretch of the other between begin and end
proc loopcheck::overlap {first second begin end} {
    foreach a $first {
        lassign $a on1 - off1
        foreach b $second {
            lassign $b on2 - off2
            if {max($on1, $on2, $begin) < min($off1, $off2, $end)} {
                return 1
            }
        }
    }
    return 0
}

# rules broken in one clock cycle, given the stretches of each signal that meet it
proc loopcheck::judge {cycle begin end} {
    set broken {}
    foreach name {ck1 ck1d ckc ck2 ck2d ch1 ch2 da db} {
        set $name [dict get $cycle $name]
        set head($name) {}
        set inner($name) {}
        foreach pulse [set $name] {
            if {[lindex $pulse 0] < $begin} {
                set head($name) $pulse
            } else {
                lappend inner($name) $pulse
            }
        }
    }

    # non-overlap of the two phases
    foreach first {ck1 ck1d ckc} {
        foreach second {ck2 ck2d} {
            if {[overlap [set $first] [set $second] $begin $end]} {
                lappend broken overlap
            }
        }
    }

    # one phase 1 inside the cycle, without which nothing else can be judged
    foreach name {ck1 ck1d} {
        if {[llength [set $name]] != 1 || [llength $inner($name)] != 1 || [lindex $inner($name) 0 2] >= $end} {
            return [lsort -unique [lappend broken phase1]]
        }
    }
    lassign [lindex $ck1 0] rise1 - fall1
    lassign [lindex $ck1d 0] rise1d full1d fall1d

    # start of phase 1
    set fall2 [lindex $head(ck2) 2]
    set fall2d [lindex $head(ck2d) 2]
    if {$fall2 ne "" && ($fall2d eq "" || $fall2d <= $fall2)} {
        lappend broken start
    }
    foreach fall [list $fall2 $fall2d] {
        if {$fall ne "" && $fall >= $rise1} {
            lappend broken start
        }
    }
    if {$rise1d <= $rise1} {
        lappend broken start
    }

    # comparator clock
    set settled $rise1
    if {[llength $ckc] > 1} {
        lappend broken comparator
    } elseif {[llength $ckc] == 1} {
        lassign [lindex $ckc 0] - - settled
        if {$settled >= $fall1} {
            lappend broken comparator
        }
    }

    # chopper swap: the old phase goes off, then the other comes on and stays
    set swap {}
    foreach {old new} {ch1 ch2 ch2 ch1} {
        if {[llength [set $old]] == 1 && $head($old) ne "" && [llength [set $new]] == 1 && [llength $inner($new)] == 1
                && [lindex $inner($new) 0 2] >= $end} {
            set swap [list [lindex $head($old) 2] {*}[lrange [lindex $inner($new) 0] 0 1]]
        }
    }
    lassign $swap gone came full
    if {$swap eq "" || [overlap $ch1 $ch2 $begin $end]
            || $gone <= $settled || $came >= $fall1} {
        lappend broken chopper
    }

    # dac selects never on together. In phase 1 a select only charges the reference capacitors,
    # whose op-amp side sits at vcmi through ck1, not through a chopper, so it may rise while
    # the choppers swap
    if {[overlap $da $db $begin $end]} {
        lappend broken dac
    }

    # end of phase 1, then phase 2 unless the cycle is a reset
    if {$fall1d <= $fall1} {
        lappend broken end
    }
    set reset 1
    foreach name {ck2 ck2d} {
        foreach pulse $inner($name) {
            if {[lindex $pulse 1] < Inf} {
                set reset 0
            }
        }
    }
    if {$reset} {
        if {[llength $inner(ck2)] || [llength $inner(ck2d)]} {
            lappend broken reset
        }
    } elseif {[llength $inner(ck2)] != 1 || [llength $inner(ck2d)] != 1
            || [lindex $inner(ck2) 0 1] == Inf || [lindex $inner(ck2d) 0 1] == Inf} {
        lappend broken end
    } else {
        set rise2 [lindex $inner(ck2) 0 0]
        set rise2d [lindex $inner(ck2d) 0 0]
        if {!($fall1d < $rise2 && $rise2 < $rise2d)} {
            lappend broken end
        }
    }
    return [lsort -unique $broken]
}

# cycles from one rise of clk through half the supply to the next, with one fault for every
# cycle that breaks any rule
proc loopcheck::phases {waves} {
    variable low
    variable high
    variable least
    set times [dict get $waves times]
    set supply [record::rail [dict get $waves clk] "loopcheck: the clock never rises"]
    set starts {}
    foreach pulse [pulses $times [dict get $waves clk] [expr {$supply / 2.0}] $supply] {
        if {[lindex $pulse 0] > -Inf} {
            lappend starts [lindex $pulse 0]
        }
    }
    set count [expr {[llength $starts] - 1}]
    if {$count < $least} {
        error "loopcheck: [expr {max($count, 0)}] whole clock cycles, fewer than $least"
    }

    set names {ck1 ck1d ckc ck2 ck2d ch1 ch2 da db}
    foreach name $names {
        set stretches($name) [pulses $times [dict get $waves $name] \
            [expr {$low * $supply}] [expr {$high * $supply}]]
        set next($name) 0
    }
    set faulty {}
    for {set k 0} {$k < $count} {incr k} {
        set begin [lindex $starts $k]
        set end [lindex $starts [expr {$k + 1}]]
        set cycle [dict create]
        foreach name $names {
            while {$next($name) < [llength $stretches($name)]
                    && [lindex $stretches($name) $next($name) 2] <= $begin} {
                incr next($name)
            }
            set meeting {}
            for {set i $next($name)} {$i < [llength $stretches($name)]} {incr i} {
                set pulse [lindex $stretches($name) $i]
                if {[lindex $pulse 0] >= $end} {
                    break
                }
                lappend meeting $pulse
            }
            dict set cycle $name $meeting
        }
        set broken [judge $cycle $begin $end]
        if {[llength $broken]} {
            lappend faulty [list $begin $broken]
        }
    }
    return [dict create cycles $count phase_faults [llength $faulty] faulty $faulty]
}

# the fault counts of one run, with a line on report for every fault
proc loopcheck::check {folder {report stderr}} {
    set fit [steps [read_steps [file join $folder steps.txt]]]
    set timing [phases [read_phases [file join $folder phases.txt]]]
    foreach which {1 2} {
        foreach k [dict get $fit faulty_x$which] {
            puts $report "loopcheck: x$which step $k off its fit"
        }
    }
    foreach cycle [dict get $timing faulty] {
        lassign $cycle begin broken
        puts $report [format "loopcheck: cycle from %.3f us breaks %s" [expr {$begin * 1e6}] [join $broken ", "]]
    }
    return [dict create step_faults_x1 [dict get $fit step_faults_x1] \
        step_faults_x2 [dict get $fit step_faults_x2] phase_faults [dict get $timing phase_faults]]
}
