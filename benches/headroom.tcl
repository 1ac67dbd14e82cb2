source [file join [file dirname [info script]] lib trial.tcl]
source [file join [file dirname [info script]] meas headroom.tcl]

namespace eval headroom {
    variable top cells/aroref.spice
    variable stop 40e-6
    variable check 39.9e-6

    # traces are kept only over the last microsecond
    variable start 39e-6
}

trial::main {
    trial::setup
    set folder [spice::setting SIGNOFF_DIR]
    set netlist [spice::read_file [spice::setting SIGNOFF_NETLIST]]
    set paths [meas::cell_paths [spice::read_file $headroom::top] aroref]

    # stack devices of every cell, under each instance of it
    set devices {}
    set vectors {}
    foreach cell [dict keys $meas::stack_nets] {
        if {![dict exists $paths $cell]} {
            error "headroom: cell $cell is not in $headroom::top"
        }
        foreach device [meas::stack_devices [meas::mos_instances $netlist $cell] $cell] {
            foreach path [dict get $paths $cell] {
                set pair [meas::headroom_vectors $path $device]
                lappend devices [list $path.[dict get $device name] {*}$pair]
                lappend vectors {*}$pair
            }
        }
    }
    if {$devices eq {}} {
        error "headroom: no stack device found"
    }

    set traces [list v(vref) v(xdut.B) v(xdut.xcore.E2) {*}$vectors]
    set body [join [list \
        ".include benches/lib/macro.sp" \
        "vsup sup 0 pwl(0 0 10u \{vdd\})" \
        "rsup sup vdd 0.5" \
        "vpd pd_drv 0 0" \
        "rpd pd_drv pd 1k" \
        .control \
        "save [join $traces]" \
        "tran 20n $headroom::stop $headroom::start uic" \
        "set wr_vecnames" \
        "set wr_singlescale" \
        "wrdata headroom.txt [join $traces]" \
        .endc] \n]
    set path [file join $folder headroom.sp]
    spice::write_file $path [spice::deck "* headroom: stack devices 30 us after a 10 us ramp" \
        [set trial::header] [spice::setting SIGNOFF_NETLIST] $body]
    spice::run $path

    set data [spice::read_wrdata [file join $folder headroom.txt]]
    set check [meas::start_check [spice::vector $data time] [spice::vector $data v(vref)] \
        [spice::vector $data v(xdut.b)] [spice::vector $data v(xdut.xcore.e2)] $headroom::check]
    trial::require_start $check "30 us after the ramp"

    set table [meas::headroom_table $data $devices]
    set margins [dict create]
    set lines [list "# device vds_v vdsat_v margin_v"]
    dict for {name row} $table {
        dict set margins $name [lindex $row 2]
        lappend lines [format "%s %.6g %.6g %.6g" $name {*}$row]
    }
    spice::write_file [file join $folder headroom_devices.txt] [join $lines \n]\n

    lassign [meas::least_headroom $margins] least margin
    trial::say devices [dict size $margins] %d
    trial::say margin_mv [expr {$margin * 1e3}]
    puts "note: least headroom in $least"
}
