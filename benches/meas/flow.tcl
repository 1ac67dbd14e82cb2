namespace eval flow {}

# a finite decimal number; OpenSTA prints INF for a corner with no path
proc flow::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: \"$text\""
    }
    return $text
}

# worse of the setup and hold slack in one corner's timing log
proc flow::worst_slack {text} {
    set slacks [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^worst slack (max|min) (\S+)\s*$} $line -> kind value]} {
            if {[dict exists $slacks $kind]} {
                error "worst $kind slack given twice"
            }
            dict set slacks $kind [number $value "worst $kind slack"]
        }
    }
    foreach kind {max min} {
        if {![dict exists $slacks $kind]} {
            error "no worst $kind slack"
        }
    }
    return [expr {min([dict get $slacks max], [dict get $slacks min])}]
}

# violations in the detailed router's report, which is empty when clean
proc flow::route_violations {text} {
    set count [regexp -all -line {^violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "the route report holds no violation but is not empty"
    }
    return $count
}

# KLayout's count of DRC markers, one integer
proc flow::drc_count {text} {
    set text [string trim $text]
    if {![string is digit -strict $text]} {
        error "the DRC count is not a count: \"$text\""
    }
    return [scan $text %d]
}

# net and pin violations of check_antennas
proc flow::antenna_violations {text} {
    set total 0
    foreach kind {net pin} {
        set found [regexp -all -inline -line "Found (\\S+) $kind violations\\." $text]
        if {[llength $found] != 2} {
            error "expected one count of antenna $kind violations, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![string is digit -strict $value]} {
            error "antenna $kind violations is not a count: \"$value\""
        }
        incr total $value
    }
    return $total
}

# divider figures echoed by the deck, as name = value after "divider:", with every
# time turned into oscillator periods
proc flow::divider {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^divider: (.*)$} $line -> rest]} {
            continue
        }
        foreach {name equals value} $rest {
            if {$equals ne "=" || $value eq ""} {
                error "cannot read divider line \"$line\""
            }
            dict set values $name [number $value $name]
        }
    }
    foreach name {clock_period chop_period chop_high latency first_delay held_clock held_enable enable_end} {
        if {![dict exists $values $name]} {
            error "no $name from the divider run"
        }
    }
    dict with values {
        if {$clock_period <= 0 || $chop_period <= 0} {
            error "periods must be positive"
        }
        return [dict create ratio [expr {$chop_period / $clock_period}] \
            duty [expr {$chop_high / $chop_period}] \
            latency [expr {$latency / $clock_period}] \
            first [expr {$first_delay / $clock_period}] \
            held [expr {max($held_clock, $held_enable)}] \
            enable_end $enable_end]
    }
}
