package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches meas peak.tcl]
source [file join $root benches meas worse.tcl]

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

# 1.1 V inside the window from 2 to 8 us, with a 1.5 V dip and larger spikes outside it
set times {0 1e-6 1.5e-6 4e-6 5e-6 6e-6 7e-6 8.5e-6 9e-6 10e-6}
set values {0 2 0 1.1 0 -1.5 0.8 0.8 3 0.8}

test peak-window {largest value from 2 to 8 us, not the dip nor the spikes outside} -body {
    meas::peak $times $values 2e-6 8e-6
} -match near -result {1.1 1e-12}

test peak-edge {a window edge between points is interpolated} -body {
    meas::peak {0 1e-6 2e-6} {0 1 0} 0 0.5e-6
} -match near -result {0.5 1e-12}

test valley-window {smallest value from 2 to 8 us} -body {
    meas::valley $times $values 2e-6 8e-6
} -match near -result {-1.5 1e-12}

test peak-to-peak {peak to peak from 2 to 8 us} -body {
    meas::peak_to_peak $times $values 2e-6 8e-6
} -match near -result {2.6 1e-12}

test peak-late-window {a window after the end of the run fails} -body {
    meas::peak $times $values 12e-6 14e-6
} -returnCodes error -match glob -result {*no value at*}

test peak-reversed-window {a start after the end fails} -body {
    meas::peak $times $values 8e-6 2e-6
} -returnCodes error -match glob -result {*not after its start*}

test peak-no-from {a missing start fails} -body {
    meas::peak $times $values {} 8e-6
} -returnCodes error -match glob -result {*start of the window*}

test peak-no-to {a missing end fails} -body {
    meas::peak $times $values 2e-6 {}
} -returnCodes error -match glob -result {*end of the window*}

test peak-no-node {an empty trace fails} -body {
    meas::peak $times {} 2e-6 8e-6
} -returnCodes error -match glob -result {*fewer than 2*}

test peak-short-trace {a trace shorter than its time fails} -body {
    meas::peak $times [lrange $values 0 end-1] 2e-6 8e-6
} -returnCodes error -match glob -result {*9 values for 10 times*}

test peak-falling-time {time that runs backwards fails} -body {
    meas::peak {0 2e-6 1e-6 3e-6} {0 1 2 3} 0 3e-6
} -returnCodes error -match glob -result {*falls*}

# overshoot
test overshoot-known {0.88 V against 0.8 V final is 10 percent} -body {
    meas::overshoot_pct 0.88 0.8
} -match near -result {10.0 1e-9}

test overshoot-small {0.8016 V against 0.8 V final is 0.2 percent} -body {
    meas::overshoot_pct 0.8016 0.8
} -match near -result {0.2 1e-9}

test overshoot-below {a peak below its final value gives 0, not a negative figure} -body {
    meas::overshoot_pct 0.79 0.8
} -result 0.0

test overshoot-swapped {peak and final swapped give 0, not 11 percent} -body {
    meas::overshoot_pct 0.8 0.88
} -result 0.0

test overshoot-garbled-peak {a garbled peak fails} -body {
    meas::overshoot_pct nan 0.8 VREF
} -returnCodes error -match glob -result {*peak of VREF*}

test overshoot-no-final {a missing final value fails} -body {
    meas::overshoot_pct 0.85 {} VREF
} -returnCodes error -match glob -result {*final value of VREF*}

test overshoot-zero-final {a final value of 0 fails} -body {
    meas::overshoot_pct 0.85 0 VREF
} -returnCodes error -match glob -result {*not above 0*}

# worse
test worse-second {3 then 5 gives 5} -body {
    meas::worse 3 5
} -result 5

test worse-first {5 then 3 gives 5} -body {
    meas::worse 5 3
} -result 5

test worse-negative {-7 then -2 gives -2, the larger and not the larger magnitude} -body {
    meas::worse -7 -2
} -result -2

test worse-no-first {a missing first figure fails} -body {
    meas::worse {} 3
} -returnCodes error -match glob -result {*first figure*}

test worse-no-second {a garbled second figure fails} -body {
    meas::worse 3 nan
} -returnCodes error -match glob -result {*second figure*}

cleanupTests
