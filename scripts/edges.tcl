#!/usr/bin/env tclsh
# the clock generator's slowest gate-input edge and its nodes at rest after EN falls
# (benches/edges.sp): reads a wrdata record with one time column and a header of names, whose
# first two signal columns are VDD and EN; every other column is a node that drives a gate

namespace eval edges {}

# the record as a dict: names, the list of column names after time; rows, lists of numbers
proc edges::read_record {path} {
    if {![file exists $path]} {
        error "edges: no record at $path"
    }
    set fd [open $path]
    set header [gets $fd]
    set names [lrange $header 1 end]
    if {[lindex $header 0] ne "time" || [llength $names] < 3} {
        close $fd
        error "edges: $path has no header of time, VDD, EN and nodes"
    }
    set rows {}
    set width [llength $header]
    set line_no 1
    while {[gets $fd line] >= 0} {
        incr line_no
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $width} {
            close $fd
            error "edges: line $line_no of $path holds [llength $line] fields, not $width"
        }
        foreach value $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                close $fd
                error "edges: line $line_no of $path holds '$value'"
            }
        }
        lappend rows $line
    }
    close $fd
    if {[llength $rows] < 2} {
        error "edges: $path holds no waveform"
    }
    return [dict create names $names rows $rows]
}

# the time at which y crosses level between two points
proc edges::cross {t0 y0 t1 y1 level} {
    return [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
}

# figures: edge_ns, the slowest 10-90% edge of any node from EN rising on (a move that turns
# back before the far level is no edge and is not timed); rest_ns, from EN falling to the last
# moment any node stands between 10% and 90% of VDD; edges, the number of edges timed
proc edges::judge {path} {
    set record [read_record $path]
    set rows [dict get $record rows]
    set names [dict get $record names]
    set vd [lindex $rows 0 1]
    if {$vd <= 0} {
        error "edges: VDD in $path is $vd"
    }
    set lo [expr {0.1 * $vd}]
    set hi [expr {0.9 * $vd}]
    set half [expr {0.5 * $vd}]

    # EN: its first rise through VDD/2, then its first fall after that
    set t_on ""
    set t_off ""
    set prev ""
    foreach row $rows {
        lassign $row t v en
        if {$prev ne ""} {
            lassign $prev tp vp enp
            if {$t_on eq "" && $enp < $half && $en >= $half} {
                set t_on [cross $tp $enp $t $en $half]
            } elseif {$t_on ne "" && $t_off eq "" && $enp >= $half && $en < $half} {
                set t_off [cross $tp $enp $t $en $half]
            }
        }
        set prev $row
    }
    if {$t_on eq "" || $t_off eq ""} {
        error "edges: EN does not rise and then fall in $path"
    }

    set slowest 0.0
    set count 0
    set last_between $t_off
    set ncol [llength $names]
    for {set c 3} {$c <= $ncol} {incr c} {
        # start: the time the node left its rail in the direction of travel, or ""
        set start ""
        set dir 0
        set prev ""
        foreach row $rows {
            set t [lindex $row 0]
            set y [lindex $row $c]
            if {$t >= $t_off && $y > $lo && $y < $hi && $t > $last_between} {
                set last_between $t
            }
            if {$prev ne "" && $t > $t_on} {
                lassign $prev tp yp
                if {$yp < $lo && $y >= $lo} {
                    set start [cross $tp $yp $t $y $lo]
                    set dir 1
                } elseif {$yp > $hi && $y <= $hi} {
                    set start [cross $tp $yp $t $y $hi]
                    set dir -1
                }
                if {$dir == 1 && $start ne "" && $yp < $hi && $y >= $hi} {
                    set edge [expr {[cross $tp $yp $t $y $hi] - $start}]
                    if {$edge > $slowest} {
                        set slowest $edge
                    }
                    incr count
                    set start ""
                } elseif {$dir == -1 && $start ne "" && $yp > $lo && $y <= $lo} {
                    set edge [expr {[cross $tp $yp $t $y $lo] - $start}]
                    if {$edge > $slowest} {
                        set slowest $edge
                    }
                    incr count
                    set start ""
                } elseif {$dir == 1 && $y < $lo} {
                    set start ""
                } elseif {$dir == -1 && $y > $hi} {
                    set start ""
                }
            }
            set prev [list $t $y]
        }
    }
    if {$count == 0} {
        error "edges: no node in $path makes a whole edge"
    }
    return [dict create edge_ns [expr {$slowest * 1e9}] rest_ns [expr {($last_between - $t_off) * 1e9}] edges $count]
}

if {[info exists argv0] && [file tail $argv0] eq "edges.tcl"} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) edges.txt]
    } else {
        puts stderr "usage: edges.tcl RECORD (or SIGNOFF_DIR set)"
        exit 2
    }
    if {[catch {edges::judge $path} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}
