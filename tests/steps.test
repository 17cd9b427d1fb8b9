package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts steps.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# a steps record: x1 from 0 by the steps given, bit high where the list has 1, run high
# from the cycle given; wrdata puts the cycle index before every column
proc cycles {steps bits {vin 0.0} {from 0}} {
    set rows {}
    set x1 0.0
    for {set k 0} {$k <= [llength $steps]} {incr k} {
        set bit [expr {[lindex $bits $k] eq "1" ? 1.8 : 0.0}]
        set run [expr {$k >= $from ? 1.8 : 0.0}]
        set time [expr {340e-9 + $k * 500e-9}]
        lappend rows [list $k $time $k $x1 $k $vin $k $bit $k 0.9 $k $run]
        if {$k < [llength $steps]} {
            set x1 [expr {$x1 + [lindex $steps $k]}]
        }
    }
    return $rows
}

proc write_record {name rows {folder ""}} {
    set text ""
    foreach row $rows {
        append text [join $row " "] \n
    }
    if {$folder eq ""} {
        return [makeFile $text $name]
    }
    return [makeFile $text $name $folder]
}

proc judged {steps bits {vin 0.0} {from 0}} {
    steps::judge [steps::read_cycles [write_record steps.txt [cycles $steps $bits $vin $from]]]
}

proc wrong_cycles {result} {
    set found {}
    foreach wrong [dict get $result wrong] {
        lappend found [lindex $wrong 0]
    }
    return $found
}

# bit pairs 1 1 0 0: x1 falls by a1 * vref = 0.18 V with bit high and rises with it low
set pairs {1 1 0 0 1 1 0 0 1}
set right {-0.18 -0.18 0.18 0.18 -0.18 -0.18 0.18 0.18}

test steps-right {steps that follow the dac select are all right} -body {
    set result [judged $right $pairs]
    list [dict get $result steps] [wrong_cycles $result] [format %.3f [dict get $result worst]]
} -result {8 {} 0.000}

test steps-swapped {a dac wired the wrong way round makes every step wrong} -body {
    set swapped {}
    foreach step $right {
        lappend swapped [expr {-$step}]
    }
    wrong_cycles [judged $swapped $pairs]
} -result {0 1 2 3 4 5 6 7}

test steps-lost {a lost step is found first and last} -body {
    set first [lreplace $right 0 0 0.0]
    set last [lreplace $right end end 0.0]
    list [wrong_cycles [judged $first $pairs]] [wrong_cycles [judged $last $pairs]]
} -result {0 7}

test steps-double {a doubled step is wrong} -body {
    wrong_cycles [judged [lreplace $right 3 3 0.36] $pairs]
} -result 3

test steps-tolerance {9 percent off passes and 11 percent off does not} -body {
    set near [lreplace $right 2 2 [expr {0.18 * 1.09}]]
    set far [lreplace $right 2 2 [expr {0.18 * 0.89}]]
    list [wrong_cycles [judged $near $pairs]] [wrong_cycles [judged $far $pairs]]
} -result {{} 2}

test steps-input {the input adds a1 * vin to every step} -body {
    set shifted {}
    foreach step $right {
        lappend shifted [expr {$step + 0.2 * 0.45}]
    }
    list [wrong_cycles [judged $shifted $pairs 0.45]] [llength [wrong_cycles [judged $right $pairs 0.45]]]
} -result {{} 8}

test steps-worst {the worst error is the larger, in both orders} -body {
    set small [expr {-0.18 * 1.05}]
    set large [expr {-0.18 * 1.08}]
    set first [lreplace $right 0 1 $small $large]
    set second [lreplace $right 0 1 $large $small]
    list [format %.4f [dict get [judged $first $pairs] worst]] [format %.4f [dict get [judged $second $pairs] worst]]
} -result {0.0800 0.0800}

test steps-run {steps before run rises are not judged} -body {
    set result [judged [lreplace $right 1 1 0.0] $pairs 0.0 2]
    list [dict get $result steps] [wrong_cycles $result]
} -result {6 {}}

test steps-no-run {a record in which run never rises fails} -body {
    judged $right $pairs 0.0 20
} -returnCodes error -match glob -result {*run never rises*}

test steps-missing {a missing record fails} -body {
    steps::read_cycles [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {steps: no record*}

test steps-garbled {a line that is not numbers fails} -body {
    steps::read_cycles [file join $cases steps_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test steps-short-row {a row with a column missing fails} -body {
    set rows [cycles $right $pairs]
    lset rows 3 [lrange [lindex $rows 3] 0 end-1]
    steps::read_cycles [write_record short.txt $rows]
} -returnCodes error -match glob -result {*unparsed line*}

# a switching record of cycles of 500 ns: clk high for the first 250 ns, ch1 toggling at
# the times given (40 ns into each cycle unless told), ch2 its complement, and the dac
# selects as {rise fall} pulses (bit high: da from 40 to 256 ns, db from 266 to 499 ns)
proc switching {bits {toggles {}} {da {}} {db {}}} {
    set count [llength $bits]
    if {$toggles eq ""} {
        for {set k 0} {$k < $count} {incr k} {
            lappend toggles [expr {$k * 500e-9 + 40e-9}]
        }
    }
    if {$da eq "" && $db eq ""} {
        for {set k 0} {$k < $count} {incr k} {
            set base [expr {$k * 500e-9}]
            set early [list [expr {$base + 40e-9}] [expr {$base + 256e-9}]]
            set late [list [expr {$base + 266e-9}] [expr {$base + 499e-9}]]
            if {[lindex $bits $k]} {
                lappend da $early
                lappend db $late
            } else {
                lappend da $late
                lappend db $early
            }
        }
    }
    set times {}
    for {set t 0} {$t < $count * 500} {incr t 10} {
        lappend times [expr {$t * 1e-9}]
    }
    foreach edge [concat $toggles {*}$da {*}$db] {
        lappend times [expr {$edge - 0.5e-9}] [expr {$edge + 0.5e-9}]
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$k * 500e-9 + 0.5e-9}] [expr {$k * 500e-9 + 250.5e-9}]
    }
    set rows {}
    foreach t [lsort -real -unique $times] {
        set k [expr {int($t / 500e-9)}]
        set offset [expr {$t - $k * 500e-9}]
        set clk [expr {$offset > 1e-9 && $offset < 250e-9 ? 1.8 : 0.0}]
        set phase 0
        foreach toggle $toggles {
            if {$toggle < $t} {
                set phase [expr {1 - $phase}]
            }
        }
        set ch1 [expr {1.8 * $phase}]
        set ch2 [expr {1.8 - $ch1}]
        set levels {}
        foreach pulses [list $da $db] {
            set level 0.0
            foreach pulse $pulses {
                lassign $pulse rise fall
                if {$t > $rise && $t < $fall} {
                    set level 1.8
                }
            }
            lappend levels $level
        }
        set bit [expr {[lindex $bits $k] ? 1.8 : 0.0}]
        lappend rows [list $t $clk $t $ch1 $t $ch2 $t [lindex $levels 0] $t [lindex $levels 1] $t $bit]
    }
    return $rows
}

proc faults {rows} {
    set waves [steps::read_switching [write_record switching.txt $rows]]
    set found {}
    foreach cycle [steps::switching $waves 0 5e-6] {
        lappend found [list [dict get $cycle chopper_faults] [dict get $cycle dac_faults]]
    }
    return $found
}

set bits {1 1 0 0 1 1}

test switching-right {one swap and one pulse of each select per cycle} -body {
    faults [switching $bits]
} -result {{0 0} {0 0} {0 0} {0 0} {0 0}}

test switching-flip {a chopper that swaps again in phase 2 is one fault} -body {
    set toggles {40e-9 540e-9 782e-9 1040e-9 1540e-9 2040e-9 2540e-9}
    faults [switching $bits $toggles]
} -result {{0 0} {1 0} {0 0} {0 0} {0 0}}

test switching-missed {a cycle with no swap is one fault, first or last} -body {
    set first {40e-9 1040e-9 1540e-9 2040e-9 2540e-9}
    set last {40e-9 540e-9 1040e-9 1540e-9 2540e-9}
    list [faults [switching $bits $first]] [faults [switching $bits $last]]
} -result {{{0 0} {1 0} {0 0} {0 0} {0 0}} {{0 0} {0 0} {0 0} {0 0} {1 0}}}

test switching-late {a swap in phase 2 in place of the early one is two faults} -body {
    set toggles {40e-9 540e-9 1300e-9 1540e-9 2040e-9 2540e-9}
    faults [switching $bits $toggles]
} -result {{0 0} {0 0} {2 0} {0 0} {0 0}}

test switching-dac-order {a select that pulses in the wrong phase for its bit is a fault, either bit} -body {
    set da {{40e-9 256e-9} {766e-9 999e-9} {1266e-9 1499e-9} {1766e-9 1999e-9}}
    set db {{266e-9 499e-9} {540e-9 756e-9} {1040e-9 1256e-9} {1540e-9 1756e-9}}
    set high [faults [switching {1 1 0 0} {} $da $db]]
    set da {{40e-9 256e-9} {540e-9 756e-9} {1040e-9 1256e-9} {1766e-9 1999e-9}}
    set db {{266e-9 499e-9} {766e-9 999e-9} {1266e-9 1499e-9} {1540e-9 1756e-9}}
    set low [faults [switching {1 1 0 0} {} $da $db]]
    list $high $low
} -result {{{0 0} {0 1} {0 0}} {{0 0} {0 0} {0 1}}}

test switching-dac-missing {a select that does not pulse is a fault} -body {
    set da {{40e-9 256e-9} {540e-9 756e-9} {1766e-9 1999e-9}}
    set db {{266e-9 499e-9} {766e-9 999e-9} {1040e-9 1256e-9} {1540e-9 1756e-9}}
    faults [switching {1 1 0 0} {} $da $db]
} -result {{0 0} {0 0} {0 1}}

test switching-dac-overlap {an extra pulse of a select while the other is high is two faults} -body {
    set da {{40e-9 256e-9} {540e-9 756e-9} {1100e-9 1120e-9} {1266e-9 1499e-9} {1766e-9 1999e-9}}
    set db {{266e-9 499e-9} {766e-9 999e-9} {1040e-9 1256e-9} {1540e-9 1756e-9}}
    faults [switching {1 1 0 0} {} $da $db]
} -result {{0 0} {0 0} {0 2}}

test switching-missing {a missing record fails} -body {
    steps::read_switching [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {steps: no record*}

test switching-garbled {a line that is not numbers fails} -body {
    steps::read_switching [file join $cases switching_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test steps-measure {figures of a run folder, with the wrong step and the chopper flip placed} -body {
    set folder [makeDirectory run]
    set rows {}
    foreach row [cycles [lreplace $right 1 1 -0.12] $pairs] {
        lset row 1 [expr {[lindex $row 1] - 95e-9}]
        lappend rows $row
    }
    write_record steps.txt $rows $folder
    write_record switching.txt [switching {1 1 0 0 1 1 0 0 1 1} {40e-9 540e-9 782e-9 1040e-9 1540e-9 2040e-9 2540e-9 3040e-9 3540e-9 4040e-9}] $folder
    set log [makeFile "" report.txt]
    set channel [open $log w]
    set result [steps::measure $folder $channel]
    close $channel
    set channel [open $log]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [dict get $result steps] [dict get $result wrong_steps] [dict get $result chopper_faults] \
        [dict get $result dac_faults] [llength $lines] [string match "*wrong step 1 from 0.745 us*" [lindex $lines 0]] \
        [string match "*cycle from 0.505 us, 1 chopper and 0 dac faults*ch1 rise 276.8 ns*" [lindex $lines 1]]
} -result {8 1 1 0 2 1 1}

test steps-measure-short {a switching record that stops early fails} -body {
    set folder [makeDirectory short]
    write_record steps.txt [cycles $right $pairs] $folder
    write_record switching.txt [switching {1 1 0 0}] $folder
    steps::measure $folder
} -returnCodes error -match glob -result {*holds * clock cycles for 8 steps}

cleanupTests
