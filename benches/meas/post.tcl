set here [file dirname [file normalize [info script]]]
source [file join $here .. lib spice.tcl]
foreach family {trace started settle peak average worse kicks box rejection shift margins balance} {
    source [file join $here $family.tcl]
}

namespace eval post {
    variable lines {}
}

# one procedure a bench, named as the bench
namespace eval bench {
    namespace path ::post
}

# figures and notes are kept in order and printed by the caller
proc post::say {name value {format %.6g}} {
    variable lines
    lappend lines "$name = [format $format [meas::number $value $name]]"
}

proc post::note {text} {
    variable lines
    lappend lines "note: $text"
}

# runs the reduction of a bench and returns its lines, which also go with an error in
# its options
proc post::run {bench} {
    variable lines
    set lines {}
    if {[info commands ::bench::$bench] eq {}} {
        error "no reduction for bench $bench"
    }
    if {[catch {::bench::$bench} message options]} {
        dict set options -lines $lines
        return -options $options $message
    }
    return $lines
}

# traces that a deck wrote with wrdata into its run folder
proc post::traces {file} {
    spice::read_wrdata [file join [spice::setting SIGNOFF_DIR] $file]
}

# start check at tcheck, with started and leg_drop_v among the figures
proc post::start {data tcheck} {
    set check [meas::start_check [spice::vector $data time] [spice::vector $data v(vref)] \
        [spice::vector $data v(xdut.b)] [spice::vector $data v(xdut.xcore.e2)] $tcheck]
    say started [dict get $check started] %d
    say leg_drop_v [dict get $check leg_drop_v]
    return $check
}

# time and VREF for the datasheet's plots
proc post::write_vref_trace {data} {
    set rows [list "# time_s vref_v"]
    foreach time [spice::vector $data time] vref [spice::vector $data v(vref)] {
        lappend rows "$time $vref"
    }
    spice::write_file [file join [spice::setting SIGNOFF_DIR] vref_trace.txt] [join $rows \n]\n
}

proc bench::powerup {} {
    set data [traces powerup.txt]
    set times [spice::vector $data time]
    set vref [spice::vector $data v(vref)]
    write_vref_trace $data

    set check [start $data 79.9e-6]
    if {![dict get $check started]} {
        return
    }
    say vref_v [dict get $check vref_v]

    # the ramp reaches 1.62 V at 10 us * 1.62 / vdd
    set t0 [expr {10e-6 * 1.62 / [lindex [spice::vector $data v(sup)] end]}]
    say wake_us [expr {[meas::settle $times $vref $t0 1.6e-3 VREF] * 1e6}]
    say vref_peak_v [meas::peak $times $vref [lindex $times 0] 80e-6 VREF]
}

# Wake-ups after PD falls, each case {name fall end wake_figure peak_figure} running from
# its PD fall until PD rises again. The last value of a case is its final value only if
# every case ends at the same VREF as the run.
proc post::wakes {file tcheck cases} {
    set data [traces $file]
    set times [spice::vector $data time]
    set vref [spice::vector $data v(vref)]
    set kick [spice::vector $data v(xdut.kick)]
    write_vref_trace $data

    set check [start $data $tcheck]
    if {![dict get $check started]} {
        return
    }

    set shift_mv 0
    foreach case $cases {
        lassign $case name fall end
        set held [meas::value_at $times $vref [expr {$end - 0.1e-6}] VREF]
        set shift_mv [meas::worse $shift_mv [expr {abs([dict get $check vref_v] - $held) * 1e3}]]
    }
    say pulse_shift_mv $shift_mv
    if {$shift_mv >= 0.16} {
        return
    }

    set wakes {}
    set peaks {}
    set overshoots {}
    set kicks {}
    foreach case $cases {
        lassign $case name fall end wake_name peak_name
        lassign [meas::window $times $vref $fall [expr {$end - 0.1e-6}] VREF] case_times case_vref
        set wake_us [expr {[meas::settle $case_times $case_vref $fall 1.6e-3 VREF] * 1e6}]
        set peak [meas::peak $times $vref $fall $end VREF]
        set count [meas::kicks $times $kick $fall $end KICK]
        say $wake_name $wake_us
        say $peak_name $peak
        say kicks_$name $count %d
        lappend wakes $wake_us
        lappend peaks $peak
        lappend overshoots [meas::overshoot_pct $peak [dict get $check vref_v] VREF]
        lappend kicks $count
    }
    say kicks_most [meas::largest $kicks "kick counts"] %d
    say kicks_least [meas::smallest $kicks "kick counts"] %d
    say wake_us [meas::largest $wakes "wake-up times"]
    say vref_peak_v [meas::largest $peaks "VREF peaks"]
    say vref_peak_pct [meas::largest $overshoots "VREF overshoots"]
}

proc bench::wake_pd {} {
    wakes wake_pd.txt 159.9e-6 {
        {fall        40e-6    80e-6  wake_fall_us        vref_peak_fall_v}
        {pulse_1us   81e-6    120e-6 wake_pulse_us       vref_peak_pulse_v}
        {pulse_100ns 120.1e-6 160e-6 wake_pulse_100ns_us vref_peak_pulse_100ns_v}
    }
}

proc bench::wake_pulses {} {
    wakes wake_pulses.txt 234.9e-6 {
        {fall        40e-6    80e-6  wake_fall_us        vref_peak_fall_v}
        {pulse_100ns 80.1e-6  110e-6 wake_pulse_100ns_us vref_peak_pulse_100ns_v}
        {pulse_300ns 110.3e-6 140e-6 wake_pulse_300ns_us vref_peak_pulse_300ns_v}
        {pulse_500ns 140.5e-6 170e-6 wake_pulse_500ns_us vref_peak_pulse_500ns_v}
        {pulse_1us   171e-6   200e-6 wake_pulse_1us_us   vref_peak_pulse_1us_v}
        {pulse_3us   203e-6   235e-6 wake_pulse_3us_us   vref_peak_pulse_3us_v}
    }
}

proc bench::current {} {
    set data [traces current.txt]
    set times [spice::vector $data time]
    set supply [spice::vector $data i(vsup)]

    set check [start $data 59.9e-6]
    if {![dict get $check started]} {
        return
    }
    set active [meas::average $times $supply 50e-6 60e-6 "supply current"]
    say active_ua [expr {abs($active) * 1e6}]
    set down [meas::average $times $supply 180e-6 200e-6 "supply current"]
    say pd_na [expr {abs($down) * 1e9}]
}

proc bench::supply_rejection {} {
    set data [traces supply_rejection.txt]
    set times [spice::vector $data time]

    set check [start $data 59.9e-6]
    if {![dict get $check started]} {
        return
    }
    set vdds {}
    set vrefs {}
    foreach time {59.9e-6 99.9e-6 139.9e-6 179.9e-6} {
        lappend vdds [meas::value_at $times [spice::vector $data v(vdd)] $time VDD]
        lappend vrefs [meas::value_at $times [spice::vector $data v(vref)] $time VREF]
    }
    say vref_low_v [lindex $vrefs 0]
    say vref_high_v [lindex $vrefs end]
    say dc_db [meas::dc_rejection $vdds $vrefs]
}

# mean VREF with the sine (50..60 us) against without it (30..40 us)
proc post::interference {} {
    set data [traces interference.txt]
    set times [spice::vector $data time]
    set vref [spice::vector $data v(vref)]

    set check [start $data 39.9e-6]
    if {![dict get $check started]} {
        return
    }
    say vdd_pp_mv [expr {[meas::peak_to_peak $times [spice::vector $data v(vdd)] 50e-6 60e-6 VDD] * 1e3}]
    say vref_pp_mv [expr {[meas::peak_to_peak $times $vref 50e-6 60e-6 VREF] * 1e3}]
    say shift_mv [expr {[meas::mean_shift $times $vref {30e-6 40e-6} {50e-6 60e-6} VREF] * 1e3}]
}

proc bench::interference_10m {} {
    interference
}

proc bench::interference_100m {} {
    interference
}

proc bench::startup {} {
    set data [traces startup.txt]
    set times [spice::vector $data time]

    set check [start $data 1.099e-3]
    if {![dict get $check started]} {
        return
    }
    say vref_v [dict get $check vref_v]
    say kick_v [meas::value_at $times [spice::vector $data v(xdut.kick)] 1.099e-3 KICK]
}

# operating point, start check, then the loop gain from both injections
proc post::loop {node} {
    set point [traces loop_op.txt]
    set op [dict create]
    foreach name {v(vref) v(b) v(xcore.e2) v(kick)} {
        set values [spice::vector $point $name]
        if {[llength $values] != 1} {
            error "the operating point holds [llength $values] values of $name"
        }
        dict set op $name [lindex $values 0]
    }
    set kick [dict get $op v(kick)]
    set drop [expr {[dict get $op v(b)] - [dict get $op v(xcore.e2)]}]
    set started [meas::started [dict get $op v(vref)] $drop]
    say kick_v $kick

    # with the kick on, VGC is tied to VGP and the loop is not the one that runs
    if {$kick >= 0.3} {
        set started 0
    }
    say started $started %d
    say leg_drop_v $drop
    if {!$started} {
        return
    }

    set voltage [traces loop_voltage.txt]
    set current [traces loop_current.txt]
    set frequencies [spice::vector $voltage frequency]
    if {[spice::vector $current frequency] ne $frequencies} {
        error "the voltage and current runs were swept over different frequencies"
    }
    set break_i {}
    foreach pair [spice::vector $current i(vbreak)] {
        lassign $pair re im
        lappend break_i [list [expr {-$re}] [expr {-$im}]]
    }
    set loop [meas::loop_gain $frequencies [spice::vector $voltage v($node)] $break_i]

    set rows [list "# frequency_hz gain_db phase_deg"]
    foreach frequency $frequencies gain [dict get $loop gain_db] phase [dict get $loop phase_deg] {
        lappend rows "$frequency $gain $phase"
    }
    spice::write_file [file join [spice::setting SIGNOFF_DIR] loop.txt] [join $rows \n]\n

    set margins [meas::loop_margins $frequencies [dict get $loop gain_db] [dict get $loop phase_deg]]
    if {[dict exists $margins phase_margin_deg]} {
        say phase_margin_deg [dict get $margins phase_margin_deg]
        say unity_hz [dict get $margins unity_hz]
    } else {
        note "the loop gain does not cross 0 dB in the sweep, so no phase margin is given"
    }
    if {[dict exists $margins gain_margin_db]} {
        say gain_margin_db [dict get $margins gain_margin_db]
        say phase_crossover_hz [dict get $margins phase_crossover_hz]
    } else {
        note "the loop phase does not cross -180 deg in the sweep, so no gain margin is given"
    }
}

proc bench::loop_ptat {} {
    loop vgp
}

proc bench::loop_ctat {} {
    loop vgc
}

# current through A and B where V(A) equals V(B)
proc bench::core {} {
    set data [traces core.txt]
    set balance [meas::balance [spice::vector $data i-sweep] [spice::vector $data v(a)] [spice::vector $data v(b)]]
    say ptat_ua [expr {$balance * 1e6}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh [info script] BENCH"
        exit 2
    }
    set status [catch {post::run [lindex $argv 0]} result options]
    if {$status} {
        if {[dict exists $options -lines]} {
            puts [join [dict get $options -lines] \n]
        }
        puts stderr "post: $result"
        exit 1
    }
    puts [join $result \n]
}
