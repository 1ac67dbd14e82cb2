namespace eval mismatch {
    variable figures {code error_mv box_ppm vref_cold_v vref_hot_v}
    variable box_limit 50
    variable trim_limit 1.6
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable row tempco_resistor_tc
}

proc mismatch::read_file {path what} {
    if {![file readable $path]} {
        error "mismatch: no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# one sample's figures from the log of its run; a log without any figure is a failed
# run and keeps its last line as the reason
proc mismatch::sample {path} {
    variable figures
    variable number
    set text [read_file $path log]
    set result [dict create]
    foreach name $figures {
        set values [regexp -all -inline -line "^$name = (\\S*)$" $text]
        if {[llength $values] > 2} {
            error "mismatch: $name printed more than once in $path"
        }
        if {$values ne {}} {
            set value [lindex $values 1]
            if {![regexp $number $value]} {
                error "mismatch: $name reads \"$value\" in $path"
            }
            dict set result $name $value
        }
    }

    if {[dict size $result] == 0} {
        set lines [split [string trim $text] \n]
        set reason [string trim [lindex $lines end]]
        if {$reason eq {}} {
            set reason "no output"
        }
        return [dict create failed $reason]
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "mismatch: $path prints some figures but not $name"
        }
    }
    if {![string is integer -strict [dict get $result code]]
            || [dict get $result code] < 0 || [dict get $result code] > 63} {
        error "mismatch: code [dict get $result code] in $path is no trim code"
    }
    return $result
}

# box coefficient of the run without mismatch, from the values.csv of the spec folder
proc mismatch::nominal {path} {
    variable number
    variable row
    set lines [split [string trim [read_file $path table]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "mismatch: $path does not start with the columns of signoff's values.csv"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "mismatch: unexpected line \"$line\" in $path"
        }
        if {[lindex $fields 0] eq $row} {
            lappend found $fields
        }
    }
    if {[llength $found] != 1} {
        error "mismatch: expected one $row line in $path, found [llength $found]"
    }
    lassign [lindex $found 0] name where value unit netlist
    if {![regexp $number $value] || $unit ne "ppm/C"} {
        error "mismatch: unexpected $row line \"[join [lindex $found 0] ,]\" in $path"
    }
    dict create box_ppm $value where $where
}

# which cells a run simulated extracted and which from their schematics, from the
# cells.spice that signoff writes into its run folder: each cell's .subckt follows a
# comment line "* NAME, extracted by TOOL" or "* NAME"
proc mismatch::cells {path} {
    set lines [split [read_file $path netlist] \n]
    if {![string match {\* The cells of bench *} [lindex $lines 0]]} {
        error "mismatch: $path does not start with the line that names its bench"
    }
    set extracted {}
    set schematic {}
    foreach line [lrange $lines 0 end-1] next [lrange $lines 1 end] {
        if {![regexp {^\* (\S+)(, extracted by \S+)?$} $line -> cell tool]} {
            continue
        }
        if {![regexp -nocase "^\\.subckt [string map {. \\.} $cell]\\s" $next]} {
            continue
        }
        if {$tool ne {}} {
            lappend extracted $cell
        } else {
            lappend schematic $cell
        }
    }
    if {$extracted eq {} && $schematic eq {}} {
        error "mismatch: $path names no cell"
    }
    dict create extracted $extracted schematic $schematic
}

proc mismatch::cells_text {cells} {
    set parts {}
    if {[dict get $cells extracted] ne {}} {
        lappend parts "extracted layout of [join [dict get $cells extracted] {, }]"
    }
    if {[dict get $cells schematic] ne {}} {
        lappend parts "schematic netlists of [join [dict get $cells schematic] {, }]"
    }
    join $parts " and "
}

# samples 1 to count of the bench folder that signoff sim leaves, in order
proc mismatch::samples {folder count} {
    if {![file isdirectory $folder]} {
        error "mismatch: no run folder $folder"
    }
    set found [dict create]
    foreach path [glob -nocomplain -directory $folder -types d *_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $path -> index]} {
            error "mismatch: unexpected run folder $path"
        }
        dict set found [scan $index %d] $path
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $found $index]} {
            error "mismatch: no run folder of sample $index in $folder"
        }
        lappend result $index [sample [file join [dict get $found $index] command.log]]
    }
    if {[dict size $found] != $count} {
        error "mismatch: $folder holds [dict size $found] samples, expected $count"
    }
    return $result
}

proc mismatch::summary {samples} {
    variable box_limit
    variable trim_limit
    set total 0
    set failed 0
    set box_within 0
    set trim_within 0
    set box_worst {}
    set trim_worst {}
    foreach {index sample} $samples {
        incr total
        if {[dict exists $sample failed]} {
            incr failed
            continue
        }
        set box [dict get $sample box_ppm]
        set trim [dict get $sample error_mv]
        if {$box <= $box_limit} {
            incr box_within
        }
        if {$trim <= $trim_limit} {
            incr trim_within
        }
        if {$box_worst eq {} || $box > [lindex $box_worst 1]} {
            set box_worst [list $index $box]
        }
        if {$trim_worst eq {} || $trim > [lindex $trim_worst 1]} {
            set trim_worst [list $index $trim]
        }
    }
    dict create total $total failed $failed box_within $box_within \
        trim_within $trim_within box_worst $box_worst trim_worst $trim_worst
}

proc mismatch::report {samples nominal cells command commit} {
    variable box_limit
    variable trim_limit
    set summary [summary $samples]
    dict with summary {}

    set text "# Trimmed mismatch run\n\n"
    append text "Each mismatch sample of the macro is trimmed at 27 C and 1.8 V at the tt corner, "
    append text "then swept from -20 to 85 C on the kit's resistor models with the res_xhigh_po body "
    append text "coefficient restored (bench tempco_rtc, on the [cells_text $cells]). "
    append text "This file is generated by `make trimmed-mismatch`, which runs `$command` "
    append text "on commit $commit and reads the run folders that it leaves.\n\n"

    append text "## Summary\n\n"
    append text "| Result | Value |\n|---|---|\n"
    append text "| without mismatch ([dict get $nominal where]) | [dict get $nominal box_ppm] ppm/C |\n"
    append text "| samples | $total |\n"
    append text "| failed runs | $failed |\n"
    append text "| box coefficient at most $box_limit ppm/C | $box_within of $total ([percent $box_within $total]) |\n"
    append text "| trim error at most $trim_limit mV | $trim_within of $total ([percent $trim_within $total]) |\n"
    if {$box_worst ne {}} {
        append text "| largest box coefficient | [lindex $box_worst 1] ppm/C (sample [lindex $box_worst 0]) |\n"
        append text "| largest trim error | [lindex $trim_worst 1] mV (sample [lindex $trim_worst 0]) |\n"
    }
    append text "\nA failed run counts as outside both limits.\n\n"

    append text "## Samples\n\n"
    append text "| Sample | Code | Trim error (mV) | VREF at -20 C (V) | VREF at 85 C (V) | Box coefficient (ppm/C) |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach {index sample} $samples {
        if {[dict exists $sample failed]} {
            set reason [string map {| /} [dict get $sample failed]]
            append text "| $index | failed: $reason | | | | |\n"
        } else {
            append text "| $index | [dict get $sample code] | [dict get $sample error_mv] |"
            append text " [dict get $sample vref_cold_v] | [dict get $sample vref_hot_v] |"
            append text " [dict get $sample box_ppm] |\n"
        }
    }
    return $text
}

proc mismatch::percent {part total} {
    if {$total == 0} {
        return "none"
    }
    format %.0f%% [expr {100.0 * $part / $total}]
}

# tclsh benches/trimmed_mismatch.tcl SPEC COUNT OUTPUT COMMAND, SPEC being the spec folder
# of signoff sim
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh [info script] SPEC COUNT OUTPUT COMMAND"
        exit 2
    }
    lassign $argv spec count output command
    if {[catch {
        set commit [exec git rev-parse HEAD]
        if {[exec git status --porcelain --untracked-files=no] ne {}} {
            append commit " with uncommitted changes"
        }
        set nominal [mismatch::nominal [file join $spec values.csv]]
        set bench [file join $spec tempco_rtc]
        set samples [mismatch::samples $bench $count]
        # the run without mismatch, at the corner and supply of MISMATCH_SIM in the Makefile
        set cells [mismatch::cells [file join $bench tt_vdd_1.8 cells.spice]]
        set text [mismatch::report $samples $nominal $cells $command $commit]
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
