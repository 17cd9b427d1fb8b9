# reading the whitespace-separated columns that the benches write

namespace eval record {}

# a finite number; Tcl takes nan and inf as doubles
proc record::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# the highest of a signal's levels; a signal that never reaches half a volt fails with the message
proc record::rail {levels message} {
    set rail 0.0
    foreach level $levels {
        set rail [expr {max($rail, $level)}]
    }
    if {$rail < 0.5} {
        error $message
    }
    return $rail
}

# rows of exactly the given number of numeric fields
proc record::read_rows {path columns who} {
    if {![file readable $path]} {
        error "$who: no record at $path"
    }
    set fd [open $path]
    set text [string trim [read $fd]]
    close $fd
    if {$text eq ""} {
        error "$who: $path is empty"
    }
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$who: unparsed line '$line' in $path"
        }
        foreach field $fields {
            if {![number $field]} {
                error "$who: not a number in '$line' of $path"
            }
        }
        lappend rows $fields
    }
    return $rows
}
