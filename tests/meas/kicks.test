package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches meas post.tcl]

if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch $env(TMPDIR)
} else {
    set scratch /tmp
}
set scratch [file join $scratch kicks-[pid]-[clock milliseconds]]
file mkdir $scratch

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

# pulses to 1.8 V from a 20 mV floor, each {start end} in us, on a 10 ns grid from 0 to 10 us
proc pulse_train {pulses} {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 10e-9}]
        set value 0.02
        foreach pulse $pulses {
            lassign $pulse start end
            if {$t >= $start * 1e-6 && $t <= $end * 1e-6} {
                set value 1.8
            }
        }
        lappend times $t
        lappend values $value
    }
    list $times $values
}

test kicks-one {one pulse is one kick} -body {
    meas::kicks {*}[pulse_train {{2 3}}] 0 10e-6
} -result 1

test kicks-two {two pulses are two kicks} -body {
    meas::kicks {*}[pulse_train {{2 3} {5 5.5}}] 0 10e-6
} -result 2

test kicks-three {three pulses are three kicks, and a window holding two of them counts two} -body {
    set train [pulse_train {{1 1.5} {4 4.5} {7 8}}]
    list [meas::kicks {*}$train 0 10e-6] [meas::kicks {*}$train 3e-6 10e-6]
} -result {3 2}

test kicks-none {a node that stays low has no kick} -body {
    meas::kicks {*}[pulse_train {}] 0 10e-6
} -result 0

test kicks-rising-edge {a pulse counts on its rise: a window with the rise and not the fall counts one} -body {
    set train [pulse_train {{2 8}}]
    list [meas::kicks {*}$train 0 5e-6] [meas::kicks {*}$train 1e-6 2.5e-6]
} -result {1 1}

test kicks-fall-only {a window with the fall of a pulse that rose before it counts that pulse once} -body {
    meas::kicks {*}[pulse_train {{2 8}}] 5e-6 10e-6
} -result 1

test kicks-ripple {ripple between 0.3 and 0.5 V after a rise is one kick, not five} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend times [expr {$index * 1e-7}]
        lappend values [expr {$index < 10 ? 0.02 : ($index % 2 ? 0.3 : 0.5)}]
    }
    meas::kicks $times $values 0 9e-6
} -result 1

test kicks-low-hump {a rise to 0.3 V stays under the kick level} -body {
    meas::kicks {0 1e-6 2e-6 3e-6} {0.02 0.3 0.3 0.02} 0 3e-6
} -result 0

test kicks-short-trace {a kick trace shorter than its time fails} -body {
    lassign [pulse_train {{2 3}}] times values
    meas::kicks $times [lrange $values 0 end-1] 0 10e-6 KICK
} -returnCodes error -match glob -result {*1000 values for 1001 times*}

test kicks-garbled {a garbled value in the kick trace fails} -body {
    meas::kicks {0 1e-6 2e-6} {0.02 nan 0.02} 0 2e-6 KICK
} -returnCodes error -match glob -result {*KICK*not a number*}

test kicks-empty {an empty kick trace fails} -body {
    meas::kicks {} {} 0 2e-6 KICK
} -returnCodes error -match glob -result {*fewer than 2*}

test kicks-outside {a window after the end of the trace fails} -body {
    meas::kicks {*}[pulse_train {{2 3}}] 12e-6 14e-6 KICK
} -returnCodes error -match glob -result {*no value at*}

# largest and smallest, in both orders
test largest-orders {the largest of 1 and 2 is 2 in either order} -body {
    list [meas::largest {1 2} counts] [meas::largest {2 1} counts] [meas::largest {1 3 2} counts]
} -result {2 2 3}

test smallest-orders {the smallest of 1 and 2 is 1 in either order} -body {
    list [meas::smallest {1 2} counts] [meas::smallest {2 1} counts] [meas::smallest {3 1 2} counts]
} -result {1 1 1}

test largest-negative {-7 and -2 give -2, the larger and not the larger magnitude} -body {
    meas::largest {-7 -2} figures
} -result -2

test largest-empty {no figures fail} -body {
    meas::largest {} "kick counts"
} -returnCodes error -match glob -result {*kick counts*fewer than 1*}

test smallest-garbled {a garbled figure fails} -body {
    meas::smallest {1 x 2} "kick counts"
} -returnCodes error -match glob -result {*kick counts*not a number*}

# A run that writes file: VREF settles on exp(-t/tau) from each case's fall {fall step tau},
# stepping from final + step, and the kick node is high during each pulse {start end} in us.
proc wake_run {file stop cases kicks {columns_left {}}} {
    set final 0.8
    set count [expr {round($stop / 20e-9)}]
    set columns [dict create time {} v(vref) {} v(xdut.B) {} v(xdut.xcore.E2) {} v(xdut.kick) {}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * 20e-9}]
        set vref 0
        foreach case $cases {
            lassign $case fall step tau
            if {$t >= $fall} {
                set vref [expr {$final + $step * exp(-($t - $fall) / $tau)}]
            }
        }
        set kick 0.02
        foreach pulse $kicks {
            lassign $pulse start end
            if {$t >= $start * 1e-6 && $t <= $end * 1e-6} {
                set kick 1.8
            }
        }
        dict lappend columns time $t
        dict lappend columns v(vref) $vref
        dict lappend columns v(xdut.B) 0.7
        dict lappend columns v(xdut.xcore.E2) 0.646
        dict lappend columns v(xdut.kick) $kick
    }
    foreach name $columns_left {
        dict unset columns $name
    }

    set path [file join $::scratch run-[incr ::runs]]
    file mkdir $path
    set ::env(SIGNOFF_DIR) $path
    set names [dict keys $columns]
    set lines [list " [join $names {  }]"]
    for {set index 0} {$index <= $count} {incr index} {
        set row {}
        foreach column [dict values $columns] {
            lappend row [format %.10e [lindex $column $index]]
        }
        lappend lines " [join $row {  }] "
    }
    spice::write_file [file join $path $file] [join $lines \n]\n
}

# a wake_pd run: PD falls at 40 us, then pulses of 1 us at 80 us and of 100 ns at 120 us.
# VREF settles from 0 with 2 us (12.429 us to 1.6 mV), from 50 mV low with 1.5 us
# (5.163 us) and from 40 mV high with 1 us (3.219 us).
proc wake_pd_run {kicks {columns_left {}}} {
    wake_run wake_pd.txt 160e-6 {{40e-6 -0.8 2e-6} {81e-6 -0.05 1.5e-6} {120.1e-6 0.04 1e-6}} \
        $kicks $columns_left
}

proc figures {lines} {
    set found [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

set one_each {{40.2 40.6} {81.2 81.4} {120.2 120.4}}

test wake-pd-figures {figures of a run with one kick after each fall} -body {
    wake_pd_run $one_each
    set found [figures [post::run wake_pd]]
    list [dict keys $found] {*}[lmap name {kicks_fall kicks_pulse_1us kicks_pulse_100ns kicks_most kicks_least} {dict get $found $name}]
} -result {{started leg_drop_v pulse_shift_mv wake_fall_us vref_peak_fall_v kicks_fall wake_pulse_us vref_peak_pulse_v kicks_pulse_1us wake_pulse_100ns_us vref_peak_pulse_100ns_v kicks_pulse_100ns kicks_most kicks_least wake_us vref_peak_v vref_peak_pct} 1 1 1 1 1}

test wake-pd-times {wake-up of each case from its own PD fall, and the worst of them} -body {
    wake_pd_run $one_each
    set found [figures [post::run wake_pd]]
    lmap name {wake_fall_us wake_pulse_us wake_pulse_100ns_us wake_us} {format %.2f [dict get $found $name]}
} -result {12.43 5.16 3.22 12.43}

test wake-pd-peaks {peak of each case, and the worst, which is the overshoot of the short pulse} -body {
    wake_pd_run $one_each
    set found [figures [post::run wake_pd]]
    lmap name {vref_peak_fall_v vref_peak_pulse_100ns_v vref_peak_v} {format %.4f [dict get $found $name]}
} -result {0.8000 0.8400 0.8400}

test wake-pd-overshoot-last {the worst overshoot in percent of the final 0.8 V, here after the last fall} -body {
    wake_pd_run $one_each
    format %.3f [dict get [figures [post::run wake_pd]] vref_peak_pct]
} -result 5.000

test wake-pd-overshoot-first {the worst overshoot after the first fall is found as well} -body {
    wake_run wake_pd.txt 160e-6 {{40e-6 0.06 2e-6} {81e-6 -0.05 1.5e-6} {120.1e-6 0.02 1e-6}} $one_each
    format %.3f [dict get [figures [post::run wake_pd]] vref_peak_pct]
} -result 7.500

test wake-pd-no-overshoot {a run that settles from below every time gives 0} -body {
    wake_run wake_pd.txt 160e-6 {{40e-6 -0.8 2e-6} {81e-6 -0.05 1.5e-6} {120.1e-6 -0.02 1e-6}} $one_each
    format %.3f [dict get [figures [post::run wake_pd]] vref_peak_pct]
} -result 0.000

test wake-pd-two-kicks-first {two kicks after the first fall give kicks_most 2} -body {
    wake_pd_run {{40.2 40.6} {41 41.2} {81.2 81.4} {120.2 120.4}}
    set found [figures [post::run wake_pd]]
    lmap name {kicks_fall kicks_pulse_1us kicks_pulse_100ns kicks_most kicks_least} {dict get $found $name}
} -result {2 1 1 2 1}

test wake-pd-two-kicks-last {two kicks after the last fall give kicks_most 2 too} -body {
    wake_pd_run {{40.2 40.6} {81.2 81.4} {120.2 120.4} {121 121.3}}
    set found [figures [post::run wake_pd]]
    lmap name {kicks_fall kicks_pulse_1us kicks_pulse_100ns kicks_most kicks_least} {dict get $found $name}
} -result {1 1 2 2 1}

test wake-pd-no-kick {a wake-up with no kick gives kicks_least 0} -body {
    wake_pd_run {{40.2 40.6} {120.2 120.4}}
    set found [figures [post::run wake_pd]]
    lmap name {kicks_pulse_1us kicks_most kicks_least} {dict get $found $name}
} -result {0 1 0}

test wake-pd-kick-in-power-down {a pulse of the kick node while PD is high belongs to no case} -body {
    wake_pd_run {{40.2 40.6} {80.3 80.6} {81.2 81.4} {120.2 120.4}}
    dict get [figures [post::run wake_pd]] kicks_most
} -result 1

test wake-pd-no-kick-trace {a run without the kick trace fails} -body {
    wake_pd_run $one_each v(xdut.kick)
    post::run wake_pd
} -returnCodes error -match glob -result {*kick*}

test wake-pd-missing {a run folder without the traces fails} -body {
    set ::env(SIGNOFF_DIR) [file join $::scratch empty]
    file mkdir $::env(SIGNOFF_DIR)
    post::run wake_pd
} -returnCodes error -match glob -result {*no trace file*}

test wake-pulses-figures {a pulse run: wake-up and kicks of each of the six cases, and the worst} -body {
    wake_run wake_pulses.txt 235e-6 {
        {40e-6 -0.8 2e-6} {80.1e-6 0.04 1e-6} {110.3e-6 -0.05 1.5e-6}
        {140.5e-6 -0.05 1e-6} {171e-6 -0.05 1e-6} {203e-6 -0.8 1e-6}
    } {{40.2 40.6} {80.2 80.4} {110.4 110.6} {111 111.2} {140.6 140.8} {171.2 171.4} {203.2 203.4}}
    set found [figures [post::run wake_pulses]]
    list {*}[lmap name {wake_fall_us wake_pulse_100ns_us wake_pulse_300ns_us wake_pulse_3us_us wake_us} {
        format %.2f [dict get $found $name]
    }] {*}[lmap name {kicks_pulse_300ns kicks_pulse_3us kicks_most kicks_least} {dict get $found $name}] \
        [format %.4f [dict get $found vref_peak_pulse_100ns_v]]
} -result {12.43 3.22 5.16 6.21 12.43 2 1 2 1 0.8400}

test wake-pulses-overshoot {a pulse run gives the worst overshoot of its six cases} -body {
    wake_run wake_pulses.txt 235e-6 {
        {40e-6 -0.8 2e-6} {80.1e-6 0.04 1e-6} {110.3e-6 0.072 1.5e-6}
        {140.5e-6 -0.05 1e-6} {171e-6 0.01 1e-6} {203e-6 -0.8 1e-6}
    } {{40.2 40.6} {80.2 80.4} {110.4 110.6} {140.6 140.8} {171.2 171.4} {203.2 203.4}}
    format %.3f [dict get [figures [post::run wake_pulses]] vref_peak_pct]
} -result 9.000

file delete -force $scratch
cleanupTests
