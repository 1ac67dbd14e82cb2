namespace eval logic {}

# failures and reset_unknowns of the Icarus bench, each printed exactly once
proc logic::figures {text} {
    set figures [dict create]
    foreach name {failures reset_unknowns} {
        set found [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "expected one line $name, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![string is digit -strict $value]} {
            error "$name is not a count: \"$value\""
        }
        dict set figures $name [scan $value %d]
    }
    return $figures
}
