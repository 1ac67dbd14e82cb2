package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches meas flow.tcl]

proc slurp {path} {
    set file [open [file join $::root $path]]
    set text [read $file]
    close $file
    return $text
}

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

test slack-slow-report {the worse of setup and hold in a real slow-corner log} -body {
    flow::worst_slack [slurp tests/fixtures/logic/timing_slow.txt]
} -match near -result {0.6362 1e-9}

test slack-fast-report {the worse of setup and hold in a real fast-corner log} -body {
    flow::worst_slack [slurp tests/fixtures/logic/timing_fast.txt]
} -match near -result {0.1688 1e-9}

test slack-setup-worse {setup worse than hold} -body {
    flow::worst_slack "worst slack max 0.25\nworst slack min 0.75\n"
} -match near -result {0.25 1e-12}

test slack-hold-worse {hold worse than setup, in the other order} -body {
    flow::worst_slack "worst slack min 0.75\nworst slack max 1.5\n"
} -match near -result {0.75 1e-12}

test slack-negative {a negative hold slack is kept with its sign} -body {
    flow::worst_slack "worst slack max 2.0\nworst slack min -0.125\n"
} -match near -result {-0.125 1e-12}

test slack-missing-hold {a log without hold slack fails} -body {
    flow::worst_slack "worst slack max 2.0\n"
} -returnCodes error -result {no worst min slack}

test slack-twice {a slack given twice fails} -body {
    flow::worst_slack "worst slack max 2.0\nworst slack min 1\nworst slack max 1.0\n"
} -returnCodes error -result {worst max slack given twice}

test slack-garbled {an unconstrained corner gives no number and fails} -body {
    flow::worst_slack "worst slack max INF\nworst slack min 0.5\n"
} -returnCodes error -result {worst max slack is not a number: "INF"}

test slack-empty {an empty log fails} -body {
    flow::worst_slack ""
} -returnCodes error -result {no worst max slack}

test route-clean {an empty route report counts nothing} -body {
    flow::route_violations ""
} -result 0

test route-two {two violations of the router} -body {
    flow::route_violations [slurp tests/cases/logic/route_drc.rpt]
} -result 2

test route-garbled {a report with text and no violation fails} -body {
    flow::route_violations "segmentation fault\n"
} -returnCodes error -result {the route report holds no violation but is not empty}

test drc-real {KLayout's count from the flow} -body {
    flow::drc_count [slurp tests/fixtures/logic/drc_count.rpt]
} -result 0

test drc-some {a count of markers} -body {
    flow::drc_count "17\n"
} -result 17

test drc-empty {an empty count fails} -body {
    flow::drc_count ""
} -returnCodes error -result {the DRC count is not a count: ""}

test antenna-real {net and pin counts of a real log} -body {
    flow::antenna_violations [slurp tests/fixtures/logic/final_antennas.txt]
} -result 0

test antenna-sum {net and pin violations add} -body {
    flow::antenna_violations "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 5 pin violations.\n"
} -result 8

test antenna-missing {a log without the pin count fails} -body {
    flow::antenna_violations "\[INFO ANT-0002\] Found 3 net violations.\n"
} -returnCodes error -result {expected one count of antenna pin violations, found 0}

test divider-real {ratio, duty, latency and first delay of the routed netlist's run} -body {
    set divider [flow::divider [slurp tests/fixtures/logic/chop_divide.txt]]
    lmap name {ratio duty latency first} {format %.3f [dict get $divider $name]}
} -result {2.000 0.500 3.873 1.000}

set lines {
    {divider: clock_period = 2.5E-07 chop_period = 5E-07 chop_high = 2.5E-07}
    {divider: latency = 9.6E-07 first_delay = 2.5E-07}
    {divider: held_clock = 0.3 held_enable = 0.02 enable_end = 1.8}
}

test divider-periods {times become oscillator periods} -body {
    set divider [flow::divider [join $lines "\n"]]
    lmap name {ratio duty latency first} {dict get $divider $name}
} -result {2.0 0.5 3.84 1.0}

test divider-undivided {a clock passed through undivided reads a ratio of 1} -body {
    dict get [flow::divider [join [lreplace $lines 0 0 \
        {divider: clock_period = 2.5E-07 chop_period = 2.5E-07 chop_high = 1E-07}] "\n"]] ratio
} -match near -result {1.0 1e-12}

test divider-early-phase {a first phase that starts half a period early reads 0.6} -body {
    dict get [flow::divider [join [lreplace $lines 1 1 \
        {divider: latency = 9.6E-07 first_delay = 1.5E-07}] "\n"]] first
} -match near -result {0.6 1e-12}

test divider-held-clock {the held chop clock is the larger held output} -body {
    dict get [flow::divider [join $lines "\n"]] held
} -match near -result {0.3 1e-12}

test divider-held-enable {the held enable is the larger, in the other order} -body {
    dict get [flow::divider [join [lreplace $lines 2 2 \
        {divider: held_clock = 0.02 held_enable = 0.3 enable_end = 1.8}] "\n"]] held
} -match near -result {0.3 1e-12}

test divider-failed-meas {a failed measure echoes its name instead of a number and fails} -body {
    flow::divider [join [lreplace $lines 1 1 \
        {divider: latency = $&latency first_delay = 2.5E-07}] "\n"]
} -returnCodes error -result {latency is not a number: "$&latency"}

test divider-missing {a run that printed nothing fails} -body {
    flow::divider "Error: no such vector v(chop_clock)\n"
} -returnCodes error -result {no clock_period from the divider run}

cleanupTests
