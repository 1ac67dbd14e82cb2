package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source benches/lib/restored.tcl

if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch $env(TMPDIR)
} else {
    set scratch /tmp
}
set scratch [file join $scratch restored-[pid]-[clock milliseconds]]
file mkdir $scratch

set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
set cases [file join $root tests cases restored]
set header [string map [list @PDK@ $kit] [restored::read_file [file join $cases header_tt.spice]]]

# segment.sp on the given header, in a folder of its own; the three resistances
proc segment {name text} {
    global scratch cases
    set folder [file join $scratch $name]
    file mkdir $folder
    restored::write_file [file join $folder header.spice] $text
    restored::write_file [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    file copy -force [file join $cases segment.sp] $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set log [exec ngspice -b [file join $folder segment.sp] 2>@1]
    if {[regexp -line {(?i)^\s*(error|fatal)\M} $log line]} {
        error "ngspice: $line"
    }
    regexp -all -inline -line {^segment_ohm = (\S+)$} $log
}

proc folder {name} {
    global scratch
    set path [file join $scratch $name]
    file mkdir $path
    return $path
}

proc ohms {found} {
    set values {}
    foreach {line value} $found {
        lappend values $value
    }
    return $values
}

# three values within a relative tolerance, in order
proc near_all {expected actual} {
    lassign $expected values tolerance
    if {[llength $actual] != [llength $values]} {
        return 0
    }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got / $want - 1) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near_all near_all

test segment-restored {a 2.85 by 17 um segment reads the model card's coefficient at -20, 27 and 85 C} -body {
    ohms [segment restored [restored::header $header [folder restored]]]
} -match near_all -result {{13630 12160 10530} 0.003}

test segment-as-shipped {the kit's own models hold the body at one value over temperature} -body {
    ohms [segment shipped $header]
} -match near_all -result {{12216 12216 12210} 0.003}

test header-points-at-copy {the restored header includes the copy, not the kit's file} -body {
    set text [restored::header $header [folder copy]]
    list [regexp {models_resistors_restored\.spice} $text] \
        [regexp {continuous/models_resistors\.spice} $text] \
        [file exists [file join $scratch copy models_resistors_restored.spice]]
} -result {1 0 1}

test header-keeps-other-lines {only the resistor include changes} -body {
    set text [restored::header $header [folder keep]]
    expr {[llength [split $text \n]] == [llength [split $header \n]]}
} -result 1

test header-without-models {a header that does not include the resistor models fails} -body {
    restored::header [regsub -line {^.*models_resistors.*$} $header {}] $scratch
} -returnCodes error -match glob -result {*expected one .include of models_resistors.spice, found 0}

test models-missing {a missing model file fails} -body {
    restored::models [file join $scratch nothing models_resistors.spice] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*no resistor models at*}

test models-no-body {a model file with no body line to change fails} -body {
    restored::models [file join $cases no_body.spice] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*expected one rbody line*found 0}

test models-no-card {a model file with no body model card fails} -body {
    restored::models [file join $cases no_card.spice] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*expected one resbody model card*found 0}

test models-two-bodies {a model file with two body lines fails} -body {
    restored::models [file join $cases two_bodies.spice] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*expected one rbody line*found 2}

test models-garbled {a file that is not a model file fails} -body {
    restored::models [file join $cases segment.sp] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*no sky130_fd_pr__res_xhigh_po subcircuit*}

file delete -force $scratch
cleanupTests
