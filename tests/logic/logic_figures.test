package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches meas logic.tcl]

proc slurp {path} {
    set file [open [file join $::root $path]]
    set text [read $file]
    close $file
    return $text
}

test figures-real {the end of a real run} -body {
    logic::figures [slurp tests/fixtures/logic/vvp.txt]
} -result {failures 0 reset_unknowns 0}

test figures-counts {counts other than zero are kept apart} -body {
    logic::figures "failures = 12\nreset_unknowns = 3\n"
} -result {failures 12 reset_unknowns 3}

test figures-missing {a run that stopped before its summary fails} -body {
    logic::figures "failures = 0\n"
} -returnCodes error -result {expected one line reset_unknowns, found 0}

test figures-twice {a figure printed twice fails} -body {
    logic::figures "failures = 0\nfailures = 2\nreset_unknowns = 0\n"
} -returnCodes error -result {expected one line failures, found 2}

test figures-garbled {a count that is not a number fails} -body {
    logic::figures "failures = x\nreset_unknowns = 0\n"
} -returnCodes error -result {failures is not a count: "x"}

cleanupTests
