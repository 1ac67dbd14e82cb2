set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]
source [file join $root benches meas block.tcl]
source [file join $root benches meas settle.tcl]

namespace eval model_alone {
    variable release 5.01e-6
    variable read 29.9e-6
    variable band 1.6e-3
    variable ramp_vdd 1.8
    variable low_vdd 0.5
}

proc model_alone::trace {folder label} {
    set data [spice::read_wrdata [file join $folder model_alone.$label.txt]]
    list [dict get $data [lindex [dict keys $data] 0]] [spice::vector $data v(vref)]
}

# VREF and the supply current of an operating point
proc model_alone::point {folder label} {
    set data [spice::read_wrdata [file join $folder model_alone.$label.txt]]
    set values {}
    foreach vector {v(vref) i(vsup)} {
        set value [spice::vector $data $vector]
        if {[llength $value] != 1} {
            error "$vector of $label holds [llength $value] values, not one"
        }
        lappend values [lindex $value 0]
    }
    return $values
}

proc model_alone::main {} {
    global root
    variable release
    variable read
    variable band
    variable ramp_vdd
    variable low_vdd

    set osdi [file join $root build aroref.osdi]
    if {![file readable $osdi]} {
        error "no compiled model $osdi (make build/aroref.osdi)"
    }
    set folder [file join $root build model_alone]
    spice::init $folder
    foreach old [glob -nocomplain -directory $folder model_alone.*.txt] {
        file delete $old
    }
    set deck [file join $folder model_alone.sp]
    file copy -force [file join $root benches model_alone.sp] $deck
    spice::run $deck

    set figures {}
    lassign [trace $folder wake] times vref
    lappend figures wake_us [expr {[block::wake $times $vref $release $read $band VREF] * 1e6}] \
        vref_final [meas::value_at $times $vref $read VREF]

    # the ramp reaches 1.62 V at 9 us
    lassign [trace $folder ramp] times vref
    lappend figures ramp_wake_us [expr {[meas::settle $times $vref [expr {10e-6 * 1.62 / $ramp_vdd}] $band VREF] * 1e6}]

    lassign [point $folder low] vref_low
    if {$vref_low >= $low_vdd} {
        error "VREF is [format %.4f $vref_low] V with the supply at $low_vdd V"
    }
    lappend figures vref_low_supply $vref_low
    lassign [point $folder active] vref active
    lassign [point $folder down] vref down
    lappend figures active_ua [expr {abs($active) * 1e6}] pd_na [expr {abs($down) * 1e9}]

    lassign [trace $folder code32] temps vref
    foreach temp {-20 27 85} {
        lappend figures vref_code32_$temp [meas::value_at $temps $vref $temp VREF]
    }
    foreach code {0 63} {
        lassign [trace $folder code$code] temps vref
        lappend figures vref_code$code [meas::value_at $temps $vref 27 VREF]
    }
    foreach {name value} $figures {
        puts [format "%s = %.6f" $name [meas::number $value $name]]
    }
}

if {[catch {model_alone::main} message]} {
    puts stderr "model_alone: $message"
    exit 1
}
