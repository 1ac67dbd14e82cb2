package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches meas fit.tcl]
set cases [file join $root tests cases model]

proc read_columns {path} {
    set channel [open $path r]
    set temps {}
    set values {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq {}} {
            continue
        }
        lassign $line temp value
        lappend temps [expr {$temp + 273.15}]
        lappend values $value
    }
    close $channel
    list $temps $values
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test veb-known {a VEB curve from known vg0, veb0 and eta fits back to them} -body {
    lassign [read_columns [file join $cases veb_known.txt]] temps vebs
    set fitted [fit::veb $temps $vebs 300.15]
    list [format %.4f [dict get $fitted vg0]] [format %.5f [dict get $fitted veb0]] \
        [format %.3f [dict get $fitted eta]] [expr {[dict get $fitted residual_mv] < 1e-3}]
} -result {1.2000 0.65000 3.800 1}

test veb-garbled {a VEB value that is no number fails} -body {
    fit::veb {253.15 273.15 300.15 358.15} {0.78 0.75 nan 0.6} 300.15
} -returnCodes error -match glob -result {*not a number*}

test veb-too-few {three points cannot fix a curvature fit with a margin} -body {
    fit::veb {253.15 300.15 358.15} {0.78 0.70 0.6} 300.15
} -returnCodes error -match glob -result {*fewer than 4*}

test veb-unequal {temperatures and values of unequal length fail} -body {
    fit::veb {253.15 273.15 300.15 358.15} {0.78 0.75 0.7} 300.15
} -returnCodes error -match glob -result {*against*}

test polynomial-line {a line comes back exactly, slope sign included} -body {
    lassign [fit::polynomial {250 300 350} {1.05 1.0 0.95} 1 300] offset slope
    list [format %.6f $offset] [format %.6f $slope]
} -result {1.000000 -0.001000}

test polynomial-singular {points that do not fix the fit fail} -body {
    fit::polynomial {300 300 300} {1 1 1} 1
} -returnCodes error -match glob -result {*singular*}

test resistor-known {tc1 and tc2 of a known quadratic come back} -body {
    set temps {-20 -5 10 27 40 55 70 85}
    set values {}
    foreach temp $temps {
        set delta [expr {$temp - 25.0}]
        lappend values [expr {12160.0 * (1 - 2.47e-3 * $delta + 2.7e-6 * $delta * $delta)}]
    }
    set fitted [fit::resistor $temps $values 12160.0 25.0]
    list [format %.3e [dict get $fitted tc1]] [format %.2e [dict get $fitted tc2]]
} -result {-2.470e-03 2.70e-06}

test resistor-integer {whole-number resistances are not divided as integers} -body {
    set fitted [fit::resistor {-25 25 75} {13000 12000 11000} 12000 25]
    format %.4e [dict get $fitted tc1]
} -result {-1.6667e-03}

test largest-first {the larger difference is found when it comes first} -body {
    lassign [fit::largest_difference {0.8 0.801 0.802} {0.7995 0.801 0.8021}] worst where
    list [format %.4f $worst] $where
} -result {0.0005 0}

test largest-last {the larger difference is found when it comes last} -body {
    lassign [fit::largest_difference {0.8 0.801 0.802} {0.8001 0.801 0.8032}] worst where
    list [format %.4f $worst] $where
} -result {0.0012 2}

test largest-sign {a negative difference counts by its magnitude} -body {
    lassign [fit::largest_difference {0.8 0.8} {0.799 0.8005}] worst where
    list [format %.4f $worst] $where
} -result {0.0010 0}

test largest-empty {empty or unequal lists fail} -body {
    fit::largest_difference {} {}
} -returnCodes error -match glob -result {*lists*}

test records-good {records of a log are read in order} -body {
    set records [fit::records [read_text [file join $cases records_good.txt]] core {temp ip veb}]
    list [llength $records] [dict get [lindex $records 1] temp] [dict get [lindex $records 1] veb]
} -result {2 27 0.700591}

test records-garbled {a record with a name and no value fails} -body {
    fit::records [read_text [file join $cases records_garbled.txt]] core {temp ip veb}
} -returnCodes error -match glob -result {*without a value*}

test records-nan {a record whose value is nan fails} -body {
    fit::records [read_text [file join $cases records_no_value.txt]] core {temp ip veb}
} -returnCodes error -match glob -result {*not a number*}

test records-missing-field {a record without a wanted field fails} -body {
    fit::records [read_text [file join $cases records_good.txt]] core {temp ip veb iz}
} -returnCodes error -match glob -result {*has no iz*}

test records-none {a log without the tag fails} -body {
    fit::records "nothing here\n" core {temp}
} -returnCodes error -match glob -result {*no core record*}

test record-missing {a missing temperature fails} -body {
    fit::record [fit::records [read_text [file join $cases records_good.txt]] core {temp}] temp 85
} -returnCodes error -match glob -result {*0 records*}

test turn_on-linear "a linear rise from 1.0 to 1.5 V gives its 10 and 98 percent supplies" -body {
    set fitted [fit::turn_on {0.0 1.0 1.5 1.8} {0.0 0.0 0.8 0.8} 0.8]
    format "%.4f %.4f" [dict get $fitted vdd_off] [dict get $fitted vdd_on]
} -result {1.0500 1.4900}

test turn_on-plateau "a plateau below 98 percent puts vdd_on at the second rise" -body {
    set fitted [fit::turn_on {0.0 1.0 1.1 1.2 1.3 1.8} {0.0 0.0 0.2 0.2 0.8 0.8} 0.8]
    format "%.4f %.4f" [dict get $fitted vdd_off] [dict get $fitted vdd_on]
} -result {1.0400 1.2973}

test turn_on-falling-supply "a supply that falls is refused" -body {
    fit::turn_on {0 1.0 0.9 1.5} {0 0.1 0.5 0.8} 0.8
} -returnCodes error -match glob -result {*supply falls*}

test turn_on-never "a trace that never reaches 90 percent is refused" -body {
    fit::turn_on {0 0.5 1.0 1.5} {0 0.1 0.4 0.6} 0.8
} -returnCodes error -match glob -result {*never rises*}

test turn_on-garbled "a garbled value is refused" -body {
    fit::turn_on {0 0.5 1.0 1.5} {0 0.1 x 0.8} 0.8
} -returnCodes error -match glob -result {*not a number*}

test turn_on-lengths "supplies and values of different lengths are refused" -body {
    fit::turn_on {0 0.5 1.0} {0 0.8} 0.8
} -returnCodes error -match glob -result {*values for*}

cleanupTests
