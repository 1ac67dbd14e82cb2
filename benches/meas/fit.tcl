namespace eval fit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15
}

proc fit::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "fit: $what is \"$value\", not a number"
    }
    return $value
}

proc fit::vt {temp_k} {
    variable boltzmann
    variable charge
    expr {$boltzmann * $temp_k / $charge}
}

# least squares: rows of the basis against values, by the normal equations
proc fit::solve {rows values} {
    set count [llength $rows]
    if {$count != [llength $values]} {
        error "fit: $count rows against [llength $values] values"
    }
    if {$count == 0} {
        error "fit: nothing to fit"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "fit: $count points for $width unknowns"
    }

    set matrix {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values {
            if {[llength $row] != $width} {
                error "fit: a row of [llength $row] terms among rows of $width"
            }
            set sum [expr {$sum + [lindex $row $i] * [number $value "a fitted value"]}]
        }
        lappend line $sum
        lappend matrix $line
    }

    set norm 0.0
    foreach line $matrix {
        foreach value [lrange $line 0 end-1] {
            set norm [expr {max($norm, abs($value))}]
        }
    }

    # elimination with partial pivoting
    for {set column 0} {$column < $width} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $width} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $norm} {
            error "fit: the points do not fix the fit (singular basis)"
        }
        set line [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $line
        for {set i 0} {$i < $width} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $width} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $width} {incr i} {
        lappend result [expr {[lindex $matrix $i $width] / [lindex $matrix $i $i]}]
    }
    return $result
}

# coefficients c0 c1 ... of a polynomial in x - origin
proc fit::polynomial {xs ys order {origin 0.0}} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissae against [llength $ys] values"
    }
    set rows {}
    foreach x $xs {
        set dx [expr {[number $x "an abscissa"] - $origin}]
        set row {}
        for {set power 0} {$power <= $order} {incr power} {
            lappend row [expr {$dx ** $power}]
        }
        lappend rows $row
    }
    solve $rows $ys
}

# VEB(T) = vg0 - (vg0 - veb0) T/t0 - (eta - 1) VT ln(T/t0), temperatures in kelvin;
# a dict of vg0, veb0, eta and the largest residual in mV
proc fit::veb {temps vebs t0} {
    if {[llength $temps] != [llength $vebs]} {
        error "fit: [llength $temps] temperatures against [llength $vebs] VEB values"
    }
    if {[llength $temps] < 4} {
        error "fit: [llength $temps] VEB points, fewer than 4"
    }
    number $t0 "t0"
    set rows {}
    foreach temp $temps veb $vebs {
        number $temp "a temperature"
        number $veb "a VEB value"
        if {$temp <= 0 || $veb <= 0} {
            error "fit: VEB $veb at $temp K is no junction voltage"
        }
        set ratio [expr {$temp / $t0}]
        lappend rows [list [expr {1.0 - $ratio}] $ratio [expr {-[vt $temp] * log($ratio)}]]
    }
    lassign [solve $rows $vebs] vg0 veb0 excess
    set worst 0.0
    foreach row $rows veb $vebs {
        lassign $row a b c
        set worst [expr {max($worst, abs($vg0 * $a + $veb0 * $b + $excess * $c - $veb))}]
    }
    dict create vg0 $vg0 veb0 $veb0 eta [expr {$excess + 1.0}] residual_mv [expr {$worst * 1e3}]
}

# tc1 and tc2 about tnom from a resistance over temperature (C) and its value without
# the coefficient, R(T) = reference (1 + tc1 dT + tc2 dT^2)
proc fit::resistor {temps values reference tnom} {
    if {[llength $temps] != [llength $values]} {
        error "fit: [llength $temps] temperatures against [llength $values] resistances"
    }
    number $reference "the reference resistance"
    if {$reference <= 0} {
        error "fit: reference resistance $reference"
    }
    set rows {}
    set ratios {}
    foreach temp $temps value $values {
        set delta [expr {[number $temp "a temperature"] - $tnom}]
        if {[number $value "a resistance"] <= 0} {
            error "fit: resistance $value at $temp C"
        }
        lappend rows [list $delta [expr {$delta * $delta}]]
        lappend ratios [expr {double($value) / $reference - 1.0}]
    }
    lassign [solve $rows $ratios] tc1 tc2
    dict create tc1 $tc1 tc2 $tc2
}

# largest absolute difference of two equal-length lists, and where it is
proc fit::largest_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "fit: lists of [llength $first] and [llength $second] values"
    }
    set worst -1.0
    set where -1
    set index 0
    foreach a $first b $second {
        set difference [expr {abs([number $a "a value"] - [number $b "a value"])}]
        if {$difference > $worst} {
            set worst $difference
            set where $index
        }
        incr index
    }
    list $worst $where
}

# records of a log: lines "tag key value key value ...", each a dict that must hold
# every name in fields; every value is a number but that of the key "name"
proc fit::records {log tag fields} {
    set found {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set pairs [lrange $words 1 end]
        if {[llength $pairs] % 2} {
            error "fit: record \"[string trim $line]\" has a name without a value"
        }
        set record [dict create]
        foreach {name value} $pairs {
            if {$name ne "name"} {
                number $value "$name of a $tag record"
            }
            dict set record $name $value
        }
        foreach name $fields {
            if {![dict exists $record $name]} {
                error "fit: a $tag record has no $name"
            }
        }
        lappend found $record
    }
    if {$found eq {}} {
        error "fit: no $tag record in the log"
    }
    return $found
}

# the one record whose key equals value
proc fit::record {records key value} {
    set found {}
    foreach record $records {
        if {[dict exists $record $key] && [dict get $record $key] == $value} {
            lappend found $record
        }
    }
    if {[llength $found] != 1} {
        error "fit: [llength $found] records with $key $value"
    }
    lindex $found 0
}

# the values of one key over records, in order
proc fit::column {records key} {
    set values {}
    foreach record $records {
        if {![dict exists $record $key]} {
            error "fit: a record has no $key"
        }
        lappend values [dict get $record $key]
    }
    return $values
}

# supply at which values first rise through fraction of final, by linear interpolation;
# the supplies of a ramp rise
proc fit::supply_at {supplies values level} {
    set previous {}
    foreach supply $supplies value $values {
        number $supply "a supply"
        number $value "a value"
        if {$previous ne {}} {
            lassign $previous last_supply last_value
            if {$supply < $last_supply} {
                error "fit: the supply falls from $last_supply to $supply"
            }
            if {$last_value < $level && $value >= $level} {
                return [expr {$last_supply + ($level - $last_value) * ($supply - $last_supply) / double($value - $last_value)}]
            }
        }
        set previous [list $supply $value]
    }
    error "fit: the trace never rises through $level"
}

# supplies of a slow ramp at which values first rise through 10 percent of final (the
# model's vdd_off) and first come within 2 percent of it (vdd_on)
proc fit::turn_on {supplies values final} {
    if {[llength $supplies] != [llength $values] || [llength $supplies] < 2} {
        error "fit: [llength $values] values for [llength $supplies] supplies"
    }
    number $final "the final value"
    if {$final <= 0} {
        error "fit: the final value is $final, not above 0"
    }
    set off [supply_at $supplies $values [expr {0.1 * $final}]]
    set on [supply_at $supplies $values [expr {0.98 * $final}]]
    if {$on <= $off} {
        error "fit: the turn-on spans no supply"
    }
    dict create vdd_off $off vdd_on $on
}
