source [file join [file dirname [info script]] trace.tcl]

# the larger of two figures
proc meas::worse {first second} {
    number $first "first figure"
    number $second "second figure"
    expr {max($first, $second)}
}

# the largest and the smallest of a list of figures
proc meas::largest {values what} {
    numbers $values $what
    tcl::mathfunc::max {*}$values
}

proc meas::smallest {values what} {
    numbers $values $what
    tcl::mathfunc::min {*}$values
}
