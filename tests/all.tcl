package require tcltest 2.5

set folder [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]
tcltest::configure {*}$argv

# a narrowed run skips tests on purpose, any other skip is a failure
set narrowed [expr {[tcltest::match] ne "*" || [llength [tcltest::skip]] > 0}]

set files {}
foreach file [lsort [glob -nocomplain -directory $folder */*.test]] {
    set tail [file tail $file]
    set wanted 0
    foreach pattern [tcltest::matchFiles] {
        if {[string match $pattern $tail]} {
            set wanted 1
        }
    }
    foreach pattern [tcltest::skipFiles] {
        if {[string match $pattern $tail]} {
            set wanted 0
        }
    }
    if {$wanted} {
        lappend files $file
    }
}

set total 0
set passed 0
set skipped 0
set failed 0
set problems {}
set summary [join {
    {^([^:]+):\t}
    {Total\t([0-9]+)\t}
    {Passed\t([0-9]+)\t}
    {Skipped\t([0-9]+)\t}
    {Failed\t([0-9]+)}
} ""]

foreach file $files {
    set tail [file join [file tail [file dirname $file]] [file tail $file]]
    puts $tail
    flush stdout
    set counts {}

    # stderr joins stdout so that a crash is shown next to the file's own output
    if {[catch {
        set pipe [open |[list $shell $file {*}$argv 2>@1] r]
        while {[gets $pipe line] >= 0} {
            if {[regexp $summary $line -> name fileTotal filePassed fileSkipped fileFailed]} {
                set counts [list $fileTotal $filePassed $fileSkipped $fileFailed]
            } else {
                puts $line
            }
        }
        close $pipe
    } message]} {
        lappend problems "$tail did not finish: $message"
    }

    if {$counts eq {}} {
        lappend problems "$tail gave no tcltest summary"
        continue
    }
    lassign $counts fileTotal filePassed fileSkipped fileFailed
    incr total $fileTotal
    incr passed $filePassed
    incr skipped $fileSkipped
    incr failed $fileFailed
    if {$fileTotal == 0} {
        lappend problems "$tail holds no tests"
    }
    if {$fileFailed > 0} {
        lappend problems "$tail: $fileFailed of $fileTotal tests failed"
    }
    if {$fileSkipped > 0 && !$narrowed} {
        lappend problems "$tail: $fileSkipped of $fileTotal tests skipped"
    }
}

if {[llength $files] == 0} {
    lappend problems "no test files in $folder"
} elseif {$passed + $failed == 0} {
    lappend problems "no test ran"
}

puts "all.tcl:\tTotal\t$total\tPassed\t$passed\tSkipped\t$skipped\tFailed\t$failed"
foreach problem $problems {
    puts $problem
}
exit [expr {[llength $problems] > 0}]
