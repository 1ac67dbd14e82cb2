package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source benches/trimmed_mismatch.tcl

if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch $env(TMPDIR)
} else {
    set scratch /tmp
}
set scratch [file join $scratch mismatch-[pid]-[clock milliseconds]]
file mkdir $scratch

set cases [file join $root tests cases mismatch]

# a bench folder as signoff sim leaves it, one sample folder for each log given
proc bench {name logs} {
    global scratch cases
    set folder [file join $scratch $name tempco_rtc]
    file mkdir $folder
    set index 0
    foreach log $logs {
        incr index
        set sample [file join $folder tt_vdd_1.8_sample_$index]
        file mkdir $sample
        if {$log ne {}} {
            file copy [file join $cases $log] [file join $sample command.log]
        }
    }
    return $folder
}

proc sample {log} {
    global cases
    mismatch::sample [file join $cases $log]
}

# one sample

test sample-figures {a finished run gives its five figures} -body {
    sample sample_high.txt
} -result {code 35 error_mv 0.412 box_ppm 61.25 vref_cold_v 0.79671 vref_hot_v 0.801823}

test sample-failed {a run that printed no figure is kept as failed, with its reason} -body {
    sample sample_failed.txt
} -result {failed {restored: no figure box_ppm in the log}}

test sample-garbled {a figure that is no number fails} -body {
    sample sample_garbled.txt
} -returnCodes error -match glob -result {*box_ppm reads "1.2.3"*}

test sample-partial {a run with some figures but not all fails} -body {
    sample sample_partial.txt
} -returnCodes error -match glob -result {*prints some figures but not error_mv}

test sample-bad-code {a code outside 0 to 63 fails} -body {
    sample sample_bad_code.txt
} -returnCodes error -match glob -result {*code 64 *is no trim code}

test sample-twice {a figure printed twice fails} -body {
    sample sample_twice.txt
} -returnCodes error -match glob -result {*box_ppm printed more than once*}

test sample-missing {a missing log fails} -body {
    sample sample_none.txt
} -returnCodes error -match glob -result {*no log*}

# the bench folder

test samples-in-order {samples come back in index order, failed ones kept} -body {
    set result {}
    foreach {index sample} [mismatch::samples [bench order {sample_high.txt sample_failed.txt sample_low.txt}] 3] {
        lappend result $index [expr {[dict exists $sample failed] ? "failed" : [dict get $sample box_ppm]}]
    }
    set result
} -result {1 61.25 2 failed 3 12.5}

test samples-missing-folder {a missing bench folder fails} -body {
    mismatch::samples [file join $scratch nothing tempco_rtc] 3
} -returnCodes error -match glob -result {*no run folder*}

test samples-missing-sample {fewer sample folders than asked fails} -body {
    mismatch::samples [bench fewer {sample_high.txt sample_low.txt}] 3
} -returnCodes error -match glob -result {*no run folder of sample 3*}

test samples-extra-sample {more sample folders than asked fails} -body {
    mismatch::samples [bench more {sample_high.txt sample_low.txt sample_low.txt}] 2
} -returnCodes error -match glob -result {*holds 3 samples, expected 2}

test samples-missing-log {a sample folder without its log fails} -body {
    mismatch::samples [bench no_log {sample_high.txt {}}] 2
} -returnCodes error -match glob -result {*no log*}

# nominal run

test nominal-row {the run without mismatch comes from values.csv} -body {
    mismatch::nominal [file join $cases values.csv]
} -result {box_ppm 35.2 where {tt vdd=1.8}}

test nominal-no-row {a values.csv without the row fails} -body {
    mismatch::nominal [file join $cases values_no_row.csv]
} -returnCodes error -match glob -result {*expected one tempco_resistor_tc line*found 0}

test nominal-garbled {a garbled value fails} -body {
    mismatch::nominal [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result {*unexpected tempco_resistor_tc line*}

test nominal-not-csv {a file that is not values.csv fails} -body {
    mismatch::nominal [file join $cases sample_high.txt]
} -returnCodes error -match glob -result {*does not start with the columns*}

test nominal-missing {a missing values.csv fails} -body {
    mismatch::nominal [file join $scratch values.csv]
} -returnCodes error -match glob -result {*no table*}

# netlists of the run

test cells-mixed {extracted and schematic cells are told apart, a one-word comment inside a cell is none} -body {
    mismatch::cells [file join $cases cells_mixed.spice]
} -result {extracted aroref_core schematic {aroref_amp aroref_mirror}}

test cells-schematic {a run on schematics only has no extracted cell} -body {
    mismatch::cells [file join $cases cells_schematic.spice]
} -result {extracted {} schematic aroref_amp}

test cells-text {the sentence names the extracted layout first} -body {
    mismatch::cells_text [mismatch::cells [file join $cases cells_mixed.spice]]
} -result {extracted layout of aroref_core and schematic netlists of aroref_amp, aroref_mirror}

test cells-text-schematic {a run on schematics only names no layout} -body {
    mismatch::cells_text [mismatch::cells [file join $cases cells_schematic.spice]]
} -result {schematic netlists of aroref_amp}

test cells-unnamed {a netlist whose cells carry no name line fails} -body {
    mismatch::cells [file join $cases cells_unnamed.spice]
} -returnCodes error -match glob -result {*names no cell}

test cells-no-header {a file that is not signoff's cells.spice fails} -body {
    mismatch::cells [file join $cases cells_no_header.spice]
} -returnCodes error -match glob -result {*does not start with the line that names its bench}

test cells-missing {a missing cells.spice fails} -body {
    mismatch::cells [file join $scratch cells.spice]
} -returnCodes error -match glob -result {*no netlist*}

# summary

proc finished {box trim} {
    dict create code 32 error_mv $trim box_ppm $box vref_cold_v 0.8 vref_hot_v 0.8
}

test summary-worst-last {the largest values are found when they come last} -body {
    set summary [mismatch::summary [list 1 [finished 20 0.3] 2 [finished 55 1.9]]]
    dict with summary {}
    list $box_within $trim_within $box_worst $trim_worst
} -result {1 1 {2 55} {2 1.9}}

test summary-worst-first {the largest values are found when they come first} -body {
    set summary [mismatch::summary [list 1 [finished 55 1.9] 2 [finished 20 0.3]]]
    dict with summary {}
    list $box_within $trim_within $box_worst $trim_worst
} -result {1 1 {1 55} {1 1.9}}

test summary-limits-held {values exactly at the limits are within them} -body {
    set summary [mismatch::summary [list 1 [finished 50 1.6] 2 [finished 50.01 1.61]]]
    dict with summary {}
    list $box_within $trim_within
} -result {1 1}

test summary-failed {a failed run counts as a sample outside both limits} -body {
    set summary [mismatch::summary [list 1 [finished 20 0.3] 2 {failed boom}]]
    dict with summary {}
    list $total $failed $box_within $trim_within $box_worst
} -result {2 1 1 1 {1 20}}

test summary-all-failed {with every run failed nothing is within the limits} -body {
    set summary [mismatch::summary [list 1 {failed boom} 2 {failed boom}]]
    dict with summary {}
    list $total $failed $box_within $box_worst
} -result {2 2 0 {}}

# report

test report-known {three samples give the known report} -body {
    set samples [mismatch::samples [bench report {sample_high.txt sample_low.txt sample_failed.txt}] 3]
    mismatch::report $samples [mismatch::nominal [file join $cases values.csv]] \
        [mismatch::cells [file join $cases cells_mixed.spice]] \
        {signoff sim signoff/aroref.toml tempco_rtc --corner tt --at vdd=1.8 --samples 3} \
        0123456789abcdef0123456789abcdef01234567
} -result [mismatch::read_file [file join $cases report_three.md] report]

test report-script-fails {the script fails on a missing run and writes nothing} -body {
    set output [file join $scratch report.md]
    set status [catch {exec [info nameofexecutable] benches/trimmed_mismatch.tcl \
        [file join $scratch nothing] 20 $output command 2>@1} message]
    list $status [file exists $output] [string match {*no table*} $message]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
