package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts reference.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join [file dirname [file normalize [info script]]] cases]

# decisions as {x2 bit} pairs
test reference-agree-all {runs that agree everywhere are compared to the end} -body {
    reference::agree {{0.2 1} {-0.1 0} {0.05 1}} {{0.21 1} {-0.12 0} {0.04 1}}
} -result {3 end}

test reference-agree-differ {a bit that differs on a large x2 ends the comparison as a failure} -body {
    reference::agree {{0.2 1} {-0.1 0} {0.05 0} {0.3 1}} {{0.2 1} {-0.1 0} {0.05 1} {0.3 1}}
} -result {2 differ}

test reference-agree-floor {a small x2 of the fine run ends the comparison} -body {
    reference::agree {{0.2 1} {-0.1 0} {0.004 0} {0.3 1}} {{0.2 1} {-0.1 0} {0.003 1} {0.3 1}}
} -result {2 floor}

test reference-agree-start {the decision on x2 = 0 after reset is skipped when both runs take it alike} -body {
    reference::agree {{0.0 1} {-0.1 0} {0.05 1}} {{0.0 1} {-0.1 0} {0.05 1}}
} -result {2 end}

test reference-agree-toss {runs that toss the first decision differently are not compared} -body {
    reference::agree {{0.0 1} {-0.1 0}} {{0.0 0} {0.1 1}}
} -result {0 floor}

test reference-agree-fine {the floor is the fine run's |x2|, not the coarse run's} -body {
    reference::agree {{0.2 1} {0.001 1} {0.1 1}} {{0.2 1} {0.02 1} {0.1 1}}
} -result {3 end}

test reference-agree-short {the shorter record ends the comparison} -body {
    reference::agree {{0.2 1} {-0.1 0}} {{0.2 1} {-0.1 0} {0.3 1}}
} -result {2 end}

test reference-clean {any count but the decisions' makes a run unclean} -body {
    list [reference::clean {decisions 64 wrong_decisions 0 step_faults_x1 0}] \
        [reference::clean {decisions 64 wrong_decisions 0 step_faults_x1 1}]
} -result {1 0}

test reference-decks {the cut decks keep the convert deck but its length and step limit} -body {
    set dir [makeDirectory refroot]
    file mkdir [file join $dir benches]
    file copy -force [file join $root benches convert.sp] [file join $dir benches convert.sp]
    reference::decks $dir
    set result {}
    foreach name {convert64.sp convert64_fine.sp} {
        set fd [open [file join $dir build reference $name]]
        set text [read $fd]
        close $fd
        lappend result [regexp -all {\m256\M} $text] [regexp -all {\m64\M} $text] \
            [regexp -inline -line {^\.tran .*$} $text]
    }
    set result
} -cleanup {
    removeDirectory refroot
} -result {0 13 {{.tran 1n 36.2u 0 10n}} 0 13 {{.tran 1n 36.2u 0 0.1n}}}

test reference-decks-garbled {a convert deck without the lines the cut replaces fails} -body {
    set dir [makeDirectory refbad]
    file mkdir [file join $dir benches]
    file copy -force [file join $cases reference_convert_no_tran.sp] [file join $dir benches convert.sp]
    reference::decks $dir
} -cleanup {
    removeDirectory refbad
} -returnCodes error -match glob -result {reference: benches/convert.sp no longer has*}

cleanupTests
