package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch $env(TMPDIR)
} else {
    set scratch /tmp
}
set scratch [file join $scratch meas-[pid]-[clock milliseconds]]
file mkdir $scratch

# same start-up file as signoff writes for sky130
set init {
    set ngbehavior=hsa
    set num_threads=1
    set ng_nomodcheck
    set norefvalue
    set numdgt=10
}

# ngspice mostly reports trouble on stderr and still exits 0, so its text is searched
set trouble {(?i)^\s*(error|fatal)\M|error:|failed!|aborted|timestep too small|no such|not available or has zero length|unable to open|^\s*cannot\M|can't evaluate}

set runs [dict create]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice {deck} {
    global runs scratch init trouble env
    if {[dict exists $runs $deck]} {
        return [dict get $runs $deck]
    }

    set path [file join tests cases meas $deck]
    if {![file readable $path]} {
        error "no deck $path"
    }
    set folder [file join $scratch [file rootname $deck]]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    foreach line [split [string trim $init] \n] {
        puts $channel [string trim $line]
    }
    close $channel
    set env(SPICE_USERINIT_DIR) $folder

    set status 0
    set out [file join $folder stdout]
    set err [file join $folder stderr]
    if {[catch {exec ngspice -b $path > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice did not run on $deck: $message"
        }
        set status [lindex $code 2]
    }
    set out [slurp $out]
    set err [slurp $err]

    set errors {}
    foreach line [split $out\n$err \n] {
        if {[regexp $trouble $line]} {
            lappend errors [string trim $line]
        }
    }
    if {$status != 0} {
        lappend errors "exit status $status"
    }

    set values [dict create]
    foreach line [split $out \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict lappend values $name $value
        }
    }

    set run [dict create errors $errors values $values]
    dict set runs $deck $run
    return $run
}

proc number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# every value printed under name in a clean run
proc figures {deck name} {
    set run [spice $deck]
    set errors [dict get $run errors]
    if {[llength $errors]} {
        error "ngspice on $deck: [join [lrange $errors 0 2] {; }]"
    }
    if {![dict exists $run values $name]} {
        error "$deck printed no $name"
    }
    set found [dict get $run values $name]
    foreach value $found {
        if {![number $value]} {
            error "$deck printed $name = '$value'"
        }
    }
    return $found
}

proc figure {deck name} {
    lindex [figures $deck $name] end
}

# true when the run reported trouble or gave no number for name
proc broken {deck name} {
    set run [spice $deck]
    if {[llength [dict get $run errors]]} {
        return 1
    }
    if {![dict exists $run values $name]} {
        return 1
    }
    foreach value [dict get $run values $name] {
        if {![number $value]} {
            return 1
        }
    }
    return 0
}

# expected is a value and an absolute tolerance
proc near {expected actual} {
    lassign $expected value tolerance
    expr {[number $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

# started
test started-in-range {0.8 V and a 0.1 V leg drop at tcheck have started} -body {
    figure started_in_range.sp started
} -match near -result {1 0}

test started-in-range-drop {leg drop is B minus E2 at tcheck} -body {
    figure started_in_range.sp leg_drop_v
} -match near -result {0.1 1e-6}

test started-edge-low {0.755 V is inside the window} -body {
    figure started_edge_low.sp started
} -match near -result {1 0}

test started-edge-high {0.845 V is inside the window} -body {
    figure started_edge_high.sp started
} -match near -result {1 0}

test started-below {0.75 V at tcheck has not started} -body {
    figure started_below.sp started
} -match near -result {0 0}

test started-above {0.85 V at tcheck has not started} -body {
    figure started_above.sp started
} -match near -result {0 0}

test started-small-drop {a 15 mV leg drop has not started} -body {
    figure started_small_drop.sp started
} -match near -result {0 0}

test started-small-drop-value {15 mV leg drop is read at tcheck} -body {
    figure started_small_drop.sp leg_drop_v
} -match near -result {0.015 1e-6}

test started-reversed-drop {E2 above B has not started} -body {
    figure started_reversed_drop.sp started
} -match near -result {0 0}

test started-reversed-drop-value {E2 above B is a negative leg drop} -body {
    figure started_reversed_drop.sp leg_drop_v
} -match near -result {-0.1 1e-6}

test started-no-e2 {a missing E2 node fails} -body {
    broken started_no_e2.sp started
} -result 1

test started-no-tcheck {a missing tcheck fails} -body {
    broken started_no_tcheck.sp started
} -result 1

# settle
test settle-rise {rise with tau 2 us settles 2 us ln(500) after t0} -body {
    figure settle_rise.sp settle_us
} -match near -result [list [expr {2.0 * log(0.8 / 1.6e-3)}] 0.01]

test settle-fall {fall with tau 1 us settles 1 us ln(600) after t0} -body {
    figure settle_fall.sp settle_us
} -match near -result [list [expr {log(0.6 / 1e-3)}] 0.01]

test settle-ring {last entry into the band after two excursions} -body {
    figure settle_ring.sp settle_us
} -match near -result {4.0 0.001}

test settle-early {settled before t0 gives zero or no figure, never a negative time} -body {
    if {[broken settle_early.sp settle_us]} {
        return absent
    }
    figure settle_early.sp settle_us
} -match regexp -result {^(absent|0)$}

test settle-no-tol {a missing tol fails} -body {
    broken settle_no_tol.sp settle_us
} -result 1

test settle-no-t0 {a missing t0 fails} -body {
    broken settle_no_t0.sp settle_us
} -result 1

test settle-no-node {sig from a missing node fails} -body {
    broken settle_no_node.sp settle_us
} -result 1

# box
test box-max-first {maximum before minimum} -body {
    figure box_max_first.sp box_ppm
} -match near -result [list [expr {1.3e-3 / 0.8 / 105 * 1e6}] 0.001]

test box-min-first {minimum before maximum} -body {
    figure box_min_first.sp box_ppm
} -match near -result [list [expr {1.3e-3 / 0.8 / 105 * 1e6}] 0.001]

test box-no-vnom {a missing box_vnom fails} -body {
    broken box_no_vnom.sp box_ppm
} -result 1

test box-no-v {a missing box_v fails} -body {
    broken box_no_v.sp box_ppm
} -result 1

# setcode
test setcode-37 {code 37 drives bits 0, 2 and 5} -body {
    lindex [figures setcode.sp trim_code] 0
} -match near -result {37 0.001}

test setcode-63 {code 63 drives every bit} -body {
    lindex [figures setcode.sp trim_code] 1
} -match near -result {63 0.001}

test setcode-26 {code 26 after 63 clears bits 0, 2 and 5} -body {
    lindex [figures setcode.sp trim_code] 2
} -match near -result {26 0.001}

test setcode-0 {code 0 clears every bit} -body {
    lindex [figures setcode.sp trim_code] 3
} -match near -result {0 0.001}

test setcode-count {one read-back for each code} -body {
    llength [figures setcode.sp trim_code]
} -result 4

test setcode-no-code {a missing code fails} -body {
    broken setcode_no_code.sp trim_code
} -result 1

test setcode-no-driver {a missing driver fails} -body {
    broken setcode_no_driver.sp trim_code
} -result 1

test setcode-out-of-range {code 64 fails} -body {
    broken setcode_out_of_range.sp trim_code
} -result 1

# search
foreach {deck code volts} {
    search_below_nearer.sp 33 0.799
    search_above_nearer.sp 34 0.8005
    search_bottom.sp 0 0.801
    search_bottom_above.sp 1 0.801
    search_top.sp 63 0.789
    search_top_above.sp 63 0.801
} {
    set name search-[string map {_ -} [file rootname [string range $deck 7 end]]]

    test $name-code "best code of $deck" -body {
        figure $deck best_code
    } -match near -result [list $code 0]

    test $name-v "VREF at the best code of $deck" -body {
        figure $deck best_v
    } -match near -result [list $volts 1e-6]

    test $name-error "error of $deck" -body {
        figure $deck error_mv
    } -match near -result [list [expr {abs($volts - 0.8) * 1e3}] 1e-3]

    test $name-pins "drivers left at the best code of $deck" -body {
        figure $deck trim_code
    } -match near -result [list $code 0.001]
}

test search-no-vtarget {a missing vtarget fails} -body {
    broken search_no_vtarget.sp error_mv
} -result 1

test search-no-tsearch {a missing tsearch fails} -body {
    broken search_no_tsearch.sp error_mv
} -result 1

test search-late-tcheck {tcheck beyond each trial fails} -body {
    broken search_late_tcheck.sp error_mv
} -result 1

test search-no-vref {a missing vref node fails} -body {
    broken search_no_vref.sp error_mv
} -result 1

# rejection
test rejection-steep-first {the steepest step first gives 40 dB} -body {
    figure rejection_steep_first.sp dc_db
} -match near -result {40 0.01}

test rejection-steep-last {the steepest step last gives 40 dB} -body {
    figure rejection_steep_last.sp dc_db
} -match near -result {40 0.01}

test rejection-falling {a falling VREF gives the same 40 dB} -body {
    figure rejection_falling.sp dc_db
} -match near -result {40 0.01}

test rejection-flat {a VREF that never moves fails} -body {
    broken rejection_flat.sp dc_db
} -result 1

test rejection-no-vdd {a missing rej_vdd fails} -body {
    broken rejection_no_vdd.sp dc_db
} -result 1

# interference
test interference-up {a mean rise of 1 mV reads 1 mV} -body {
    figure interference_up.sp shift_mv
} -match near -result {1 0.01}

test interference-down {a mean fall of 2 mV reads 2 mV} -body {
    figure interference_down.sp shift_mv
} -match near -result {2 0.01}

test interference-vdd {the sine on VDD reads 200 mVpp} -body {
    figure interference_up.sp vdd_pp_mv
} -match near -result {200 2}

test interference-ripple {the ripple on VREF reads 1 mVpp} -body {
    figure interference_up.sp vref_pp_mv
} -match near -result {1 0.02}

test interference-no-tmax {a missing tmax fails} -body {
    broken interference_no_tmax.sp shift_mv
} -result 1

# peak
test peak-window {largest value from 2 to 8 us, not the 1.5 V dip nor the spikes outside} -body {
    figure peak_window.sp peak_v
} -match near -result {1.1 1e-6}

test peak-late-window {a window after the end of the run fails} -body {
    broken peak_late_window.sp peak_v
} -result 1

test peak-late-window-values {the late window keeps no value from the first} -body {
    dict get [spice peak_late_window.sp] values peak_v
} -result {1.1 {}}

test peak-reversed-window {peak_from after peak_to fails} -body {
    broken peak_reversed_window.sp peak_v
} -result 1

test peak-no-from {a missing peak_from fails} -body {
    broken peak_no_from.sp peak_v
} -result 1

test peak-no-to {a missing peak_to fails} -body {
    broken peak_no_to.sp peak_v
} -result 1

test peak-no-node {sig from a missing node fails} -body {
    broken peak_no_node.sp peak_v
} -result 1

# worse
test worse-second {3 then 5 gives 5} -body {
    figure worse_second.sp worse
} -match near -result {5 1e-9}

test worse-first {5 then 3 gives 5} -body {
    figure worse_first.sp worse
} -match near -result {5 1e-9}

test worse-negative {-7 then -2 gives -2} -body {
    figure worse_negative.sp worse
} -match near -result {-2 1e-9}

test worse-no-first {a missing worse_first fails} -body {
    broken worse_no_first.sp worse
} -result 1

test worse-no-second {a missing worse_second fails} -body {
    broken worse_no_second.sp worse
} -result 1

file delete -force $scratch
cleanupTests
