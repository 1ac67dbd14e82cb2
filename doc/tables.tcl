package require json
package require csv

namespace eval tables {
    # the CI run whose figures doc/results.rst carries
    variable commit 19f31a6

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable model_units {_mv$ mV _pct$ percent _pct_rtc$ percent _mv_rtc$ mV _ppm$ ppm/C _uv$ uV _us$ us _ua$ uA _na$ nA _v$ V}
    variable model_labels {
        error_mv {largest difference of model and macro over -20 to 85 C (model_agreement)}
        error_rtc_mv {the same with the resistor coefficient restored in both}
        code {code found by the trim search at 27 C and 1.8 V}
        trim_points_error_mv {largest difference of model and macro at codes 0, 16, 32, 48 and 63}
        trim_low_mv {VREF at code 0 against code 32}
        trim_high_mv {VREF at code 63 against code 32}
        largest_step_mv {largest step of one code}
        least_step_mv {least step of one code}
        steps_positive {every step of the 64-code sweep positive (1 when so)}
        untrimmed_sigma_mv {untrimmed sigma of VREF from the error terms}
        yield_trim_pct {parts within 1.6 mV of 0.8 V after trim}
        yield_box_pct {parts within 50 ppm/C after trim}
        yield_pct {parts within both}
        yield_trim_pct_rtc {parts within 1.6 mV, resistor coefficient restored}
        yield_box_pct_rtc {parts within 50 ppm/C, resistor coefficient restored}
        yield_pct_rtc {parts within both, resistor coefficient restored}
        tau_us {output time constant with 10 pF}
        veb_residual_mv {largest residual of the VEB fit}
        macro_wake_ramp_us {wake-up of the macro after a 10 us supply ramp reaches 1.62 V}
        model_wake_ramp_us {the same for the model}
        macro_active_ua {active supply current of the macro}
        model_active_ua {the same for the model}
        macro_pd_na {power-down supply current of the macro, operating point}
        model_pd_na {the same for the model}
        model_vref_low_supply_v {VREF of the model with the supply at 0.5 V}
    }
}

proc tables::read_file {path} {
    if {![file readable $path]} {
        error "tables: missing input $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# spec rows of a limits file
proc tables::read_limits {path} {
    set rows {}
    set row {}
    set line_number 0
    foreach line [split [read_file $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq {} || [string match #* $line]} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> table]} {
            if {$row ne {}} {
                lappend rows $row
            }
            set row [expr {$table eq "spec" ? [dict create] : {}}]
            set inside $table
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "tables: line $line_number of $path is not a key and a value: \"$line\""
        }
        if {[info exists inside] && $inside eq "spec"} {
            if {[regexp {^"(.*)"$} $value -> text]} {
                set value $text
            }
            dict set row $key $value
        }
    }
    if {$row ne {}} {
        lappend rows $row
    }
    foreach row $rows {
        foreach key {name about figure} {
            if {![dict exists $row $key]} {
                error "tables: a spec row of $path has no $key"
            }
        }
    }
    if {$rows eq {}} {
        error "tables: $path holds no spec row"
    }
    return $rows
}

# rows of values.csv
proc tables::read_values {path} {
    variable number
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "tables: $path does not start with \"row,where,value,unit,netlist\""
    }
    set values {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "tables: line $line_number of $path has [llength $fields] fields, not 5"
        }
        if {![regexp $number [lindex $fields 2]]} {
            error "tables: line $line_number of $path has the value \"[lindex $fields 2]\""
        }
        lappend values $fields
    }
    if {$values eq {}} {
        error "tables: $path holds no value"
    }
    return $values
}

proc tables::read_report {path} {
    if {[catch {json::json2dict [read_file $path]} report]} {
        error "tables: $path is no JSON report: $report"
    }
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} {
            error "tables: $path has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "tables: $path has no spec check"
    }
    return $report
}

# model bench figures
proc tables::read_model {path} {
    variable number
    set figures {}
    set line_number 0
    foreach line [split [read_file $path] \n] {
        incr line_number
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![regexp $number $value]} {
            error "tables: line $line_number of $path is not \"name = number\": \"$line\""
        }
        dict set figures $name $value
    }
    foreach name {error_mv yield_pct untrimmed_sigma_mv} {
        if {![dict exists $figures $name]} {
            error "tables: $path has no $name"
        }
    }
    return $figures
}

proc tables::short {value} {
    return [format %.5g $value]
}

proc tables::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$low ne {} && $high ne {}} {
        return "$low to $high$unit"
    }
    if {$low ne {}} {
        return "at least $low$unit"
    }
    if {$high ne {}} {
        return "at most $high$unit"
    }
    error "tables: row [dict get $row name] has no limit"
}

# status and place of the worst value
proc tables::status {report row} {
    set name [dict get $row name]
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
    set check [dict get $report checks spec]
    foreach item [dict get $check items] {
        if {[dict get $item name] ne $name} {
            continue
        }
        set where {}
        regexp {\) at ([^;]*)} [dict get $item text] -> where
        switch -- [dict get $item status] {
            pass {
                return [list met $where]
            }
            fail {
                if {[dict exists $item pending]} {
                    return [list "open: [dict get $item text]" $where]
                }
                return [list missed $where]
            }
            default {
                error "tables: row $name has the status \"[dict get $item status]\""
            }
        }
    }
    if {$stretch} {
        foreach note [dict get $check notes] {
            if {[regexp "^stretch row $name, (met|missed) on \[^:\]*: \[^(\]*\\(\[^)\]*\\) at (\[^;\]*)" $note -> verdict where]} {
                return [list "$verdict (stretch)" $where]
            }
        }
    }
    error "tables: the report has no status for row $name"
}

# what the transistor rows ran on: the drawn cells in the run's inputs, less those
# that the spec check names as simulated without a layout
proc tables::source {report} {
    set plain {}
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^(.*): simulated from the SPICE netlist, with no layout extracted$} $note -> cells]} {
            set plain [split [string map {" " ""} $cells] ,]
        }
    }
    set drawn {}
    if {[dict exists $report inputs]} {
        foreach path [dict keys [dict get $report inputs]] {
            if {[regexp {^build/(\w+)\.gds$} $path -> cell] && $cell ni $plain} {
                lappend drawn $cell
            }
        }
    }
    if {$drawn eq {}} {
        return schematic
    }
    if {$drawn eq {aroref_core}} {
        return "extracted core"
    }
    return "extracted [join $drawn {, }]"
}

# values by place, samples folded
proc tables::places {values name} {
    set order {}
    set found [dict create]
    foreach entry $values {
        lassign $entry row where value
        if {$row ne $name} {
            continue
        }
        set key $where
        if {[regexp {^(.*) sample [0-9]+$} $where -> base]} {
            set key "$base, every sample"
        }
        if {![dict exists $found $key]} {
            lappend order $key
        }
        dict lappend found $key $value
    }
    set places {}
    foreach key $order {
        set numbers [lsort -real [dict get $found $key]]
        if {[string match "*, every sample" $key]} {
            set least [short [lindex $numbers 0]]
            set greatest [short [lindex $numbers end]]
            if {$least eq $greatest} {
                set text "$least in each of [llength $numbers] samples"
            } else {
                set text "$least to $greatest ([llength $numbers] samples)"
            }
        } else {
            set text [join [lmap number [dict get $found $key] {short $number}] " and "]
        }
        lappend places $key $text
    }
    return $places
}

proc tables::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n\n"
}

proc tables::list_table {header rows {widths {}}} {
    set text ".. list-table::\n   :header-rows: 1\n"
    if {$widths ne {}} {
        append text "   :widths: $widths\n"
    }
    append text \n
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return "$text\n"
}

proc tables::model_unit {name} {
    variable model_units
    foreach {pattern unit} $model_units {
        if {[regexp $pattern $name]} {
            return $unit
        }
    }
    return {}
}

# model figures section
proc tables::model_section {model values mismatch} {
    variable model_labels
    set text [heading "Model figures" ~]
    if {$model eq {}} {
        append text "This run has no model figures.\n\n"
        return $text
    }
    append text "These figures come from the Verilog-A model, with parameters fitted from block runs at tt.\n\n"

    # named figures, then the fitted parameters, then the temperature points
    set named {}
    set parameters {}
    set points {}
    set others {}
    foreach {name label} $model_labels {
        if {[dict exists $model $name]} {
            lappend named [list $label [short [dict get $model $name]] [model_unit $name]]
        }
    }
    dict for {name value} $model {
        if {[dict exists $model_labels $name]} {
            continue
        }
        if {[regexp {^param_(.*)$} $name -> parameter]} {
            lappend parameters [list "``$parameter``" [short $value]]
        } elseif {[regexp {^(macro|model)(_rtc)?_(m?)([0-9]+)_v$} $name -> side restored minus temp]} {
            set temp [expr {$minus eq "m" ? -$temp : $temp}]
            dict set points $temp [expr {$restored eq {} ? "simulated" : "restored"}] $side [short $value]
        } else {
            lappend others [list "``$name``" [short $value] [model_unit $name]]
        }
    }
    append text [list_table {Figure Value Unit} [concat $named $others] {60 20 20}]
    if {$parameters ne {}} {
        append text "The fitted parameters are those of model/aroref.va.\n\n"
        append text [list_table {Parameter Value} $parameters {60 40}]
    }
    if {[dict size $points] > 0} {
        set rows {}
        foreach temp [lsort -real [dict keys $points]] {
            set row [list $temp]
            foreach header {simulated restored} {
                foreach side {model macro} {
                    if {[dict exists $points $temp $header $side]} {
                        lappend row [dict get $points $temp $header $side]
                    } else {
                        lappend row {}
                    }
                }
            }
            lappend rows $row
        }
        append text "VREF (V) of the model and of the macro at the searched code, as ngspice simulates the\
            resistors and with their coefficient restored.\n\n"
        append text [list_table {{Temperature (C)} {Model} {Macro} {Model, restored} {Macro, restored}} $rows {20 20 20 20 20}]
    }

    # yield estimate against the mismatch runs
    set spread [lmap entry $values {
        expr {[lindex $entry 0] eq "untrimmed_spread" ? [lindex $entry 2] : [continue]}
    }]
    if {[llength $spread] != 2} {
        error "tables: untrimmed_spread has [llength $spread] values, not the two 3 sigma bounds"
    }
    set sigma [expr {abs([lindex $spread 1] - [lindex $spread 0]) / 6.0 * 1e3}]
    append text "The model's untrimmed sigma is [short [dict get $model untrimmed_sigma_mv]] mV,\
        against [format %.2f $sigma] mV from the 40 samples of the untrimmed_spread row (slow corner,\
        1.62 V, 27 C). It estimates [short [dict get $model yield_pct]] % of parts within 1.6 mV and\
        50 ppm/C after trim, against $mismatch of the recorded trimmed-mismatch run.\n\n"
    return $text
}

# trimmed-mismatch share within 50 ppm/C
proc tables::mismatch_share {path} {
    if {![regexp -line {^\| box coefficient at most 50 ppm/C \| ([0-9]+ of [0-9]+) \(([0-9.]+)%\) \|$} [read_file $path] -> share percent]} {
        error "tables: $path has no summary line of the box coefficient"
    }
    return "$share samples ($percent %) within 50 ppm/C"
}

proc tables::results {limits values report model mismatch commit} {
    set source [source $report]
    set verdict [dict get $report verdict]
    set text ".. Generated by doc/tables.tcl from values.csv and report.json of the CI run of\n"
    append text "   commit $commit and from signoff/aroref.limits.toml. Do not edit by hand.\n\n"
    append text "The figures below come from the CI run of commit $commit (``signoff run signoff/aroref.toml``,\
        verdict SIGNOFF $verdict). The transistor rows ran on the $source, with the other cells as\
        schematic netlists. The worst value is the one that the row is judged by.\n\n"

    set summary {}
    set sections {}
    foreach row $limits {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        lassign [status $report $row] state where
        set places [places $values $name]
        foreach entry $values {
            if {[lindex $entry 0] eq $name && [lindex $entry 3] ne $unit} {
                error "tables: row $name is printed in \"[lindex $entry 3]\", the limits give \"$unit\""
            }
        }
        set row_source [expr {[string match model.* [dict get $row figure]] ? "model against the $source" : $source}]
        if {[dict exists [dict get $report figures] spec.$name]} {
            set worst "[short [dict get $report figures spec.$name]] $unit"
        } else {
            set worst "none"
        }
        if {$where eq {}} {
            set where "not run"
        }
        lappend summary [list "``$name``" [limit_text $row] [string trim $worst] $where $row_source [lindex [split $state :] 0]]

        append sections [heading $name ^]
        append sections "[string toupper [dict get $row about] 0 0]. Limit [limit_text $row], [string trim $state].\n\n"
        if {$places eq {}} {
            append sections "This run printed no value for the row.\n\n"
            continue
        }
        set rows {}
        foreach {place value} $places {
            lappend rows [list $place $value]
        }
        append sections [list_table [list Where [expr {$unit eq {} ? "Value" : "Value ($unit)"}]] $rows {60 40}]
    }

    append text [list_table {Row Limit Worst Where Source Status} $summary {22 16 14 18 16 14}]
    append text [heading "Values at each corner" ~]
    append text $sections
    append text [model_section $model $values $mismatch]
    return $text
}

# tclsh doc/tables.tcl ?-values FILE? ?-report FILE? ?-limits FILE? ?-model FILE? ?-out FILE? ?-commit ID?
proc tables::main {arguments} {
    variable commit
    set options [dict create \
        -values build/signoff/aroref/spec/values.csv \
        -report build/signoff/aroref/report.json \
        -limits signoff/aroref.limits.toml \
        -mismatch doc/trimmed_mismatch.md \
        -model {} \
        -out doc/results.rst \
        -commit $commit]
    if {[llength $arguments] % 2} {
        error "usage: tclsh doc/tables.tcl ?-values FILE? ?-report FILE? ?-limits FILE? ?-model FILE? ?-mismatch FILE? ?-out FILE? ?-commit ID?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "tables: unknown option $key"
        }
        dict set options $key $value
    }

    set limits [read_limits [dict get $options -limits]]
    set values [read_values [dict get $options -values]]
    set report [read_report [dict get $options -report]]
    set model {}
    set mismatch {}
    if {[dict get $options -model] ne {}} {
        set model [read_model [dict get $options -model]]
        set mismatch [mismatch_share [dict get $options -mismatch]]
    }
    set text [results $limits $values $report $model $mismatch [dict get $options -commit]]

    set channel [open [dict get $options -out] w]
    puts -nonewline $channel $text
    close $channel
    return [dict get $options -out]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tables::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "wrote $message"
}
