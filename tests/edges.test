package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts edges.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# a record given by its corner points: VDD 1.8 V; EN rises at 10 ns and falls at 100 ns (both
# 0.2 ns ramps); each node a list of {time level} points, joined by straight lines
proc write_record {name nodes} {
    set times {0 9.9e-9 10.1e-9 99.9e-9 100.1e-9 200e-9}
    foreach node $nodes {
        foreach point $node {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set header "time v(vdd) v(en)"
    for {set k 0} {$k < [llength $nodes]} {incr k} {
        append header " v(n$k)"
    }
    set text "$header\n"
    foreach t $times {
        set line "$t 1.8 [level {{0 0} {9.9e-9 0} {10.1e-9 1.8} {99.9e-9 1.8} {100.1e-9 0} {200e-9 0}} $t]"
        foreach node $nodes {
            append line " [level $node $t]"
        }
        append text "$line\n"
    }
    return [makeFile $text $name]
}

# a piecewise-linear node at time t
proc level {points t} {
    set prev [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $prev t0 y0
        lassign $point t1 y1
        if {$t <= $t1} {
            return [expr {$t <= $t0 ? $y0 : $y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set prev $point
    }
    return [lindex $points end 1]
}

# rises over 2 ns (1.6 ns from 10% to 90%) at 20 ns, falls over 1 ns at 60 ns
set slow_rise {{0 0} {20e-9 0} {22e-9 1.8} {60e-9 1.8} {61e-9 0} {200e-9 0}}
# rises over 0.5 ns at 30 ns, falls over 3 ns (2.4 ns) at 70 ns
set slow_fall {{0 0} {30e-9 0} {30.5e-9 1.8} {70e-9 1.8} {73e-9 0} {200e-9 0}}

proc rounded {result} {
    dict map {name value} $result {format %.4g $value}
}

test edges-known {the slowest edge of two nodes, in both orders of the columns} -body {
    list [rounded [edges::judge [write_record a.txt [list $slow_rise $slow_fall]]]] \
        [rounded [edges::judge [write_record b.txt [list $slow_fall $slow_rise]]]]
} -result {{edge_ns 2.4 rest_ns 0 edges 4} {edge_ns 2.4 rest_ns 0 edges 4}}

test edges-rise {a slow rise is timed from 10% to 90%, not from rail to rail} -body {
    rounded [edges::judge [write_record rise.txt [list $slow_rise]]]
} -result {edge_ns 1.6 rest_ns 0 edges 2}

test edges-runt {a node that turns back before the far level makes no edge} -body {
    set runt {{0 0} {20e-9 0} {25e-9 1.2} {30e-9 0} {40e-9 0} {40.5e-9 1.8} {200e-9 1.8}}
    rounded [edges::judge [write_record runt.txt [list $runt]]]
} -result {edge_ns 0.4 rest_ns 0 edges 1}

test edges-before-enable {edges before EN rises are not timed} -body {
    set early {{0 0} {2e-9 0} {8e-9 1.8} {40e-9 1.8} {40.5e-9 0} {200e-9 0}}
    rounded [edges::judge [write_record early.txt [list $early]]]
} -result {edge_ns 0.4 rest_ns 0 edges 1}

test edges-rest {a node stopped part way after EN falls, in either column} -body {
    set stalled {{0 0} {100e-9 0} {101e-9 0.9} {120e-9 0.9} {120.001e-9 0} {200e-9 0}}
    list [rounded [edges::judge [write_record rest_a.txt [list $slow_rise $stalled]]]] \
        [rounded [edges::judge [write_record rest_b.txt [list $stalled $slow_rise]]]]
} -result {{edge_ns 1.6 rest_ns 20 edges 2} {edge_ns 1.6 rest_ns 20 edges 2}}

test edges-no-edge {a record in which no node moves fails} -body {
    edges::judge [write_record flat.txt [list {{0 0} {200e-9 0}}]]
} -returnCodes error -match glob -result {*no node*}

test edges-no-sleep {a record in which EN never falls fails} -body {
    set text "time v(vdd) v(en) v(n0)\n0 1.8 0 0\n10e-9 1.8 1.8 0\n20e-9 1.8 1.8 1.8\n"
    edges::judge [makeFile $text stay.txt]
} -returnCodes error -match glob -result {*does not rise and then fall*}

test edges-missing {a missing record fails} -body {
    edges::judge [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*no record*}

test edges-garbled {a garbled record fails} -body {
    edges::judge [file join $cases edges_garbled.txt]
} -returnCodes error -match glob -result {*line 4*}

cleanupTests
