source [file join [file dirname [info script]] lib trial.tcl]
source [file join [file dirname [info script]] meas headroom.tcl]

namespace eval headroom {
    variable top cells/aroref.spice
    variable stop 40e-6
    variable check 39.9e-6

    # traces are kept only over the last microsecond
    variable start 39e-6

    # both ends of the trim range and the untrimmed code, since VREF and the trim
    # cascodes' drains move with the code
    variable codes {0 32 63}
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
    set leasts [dict create]
    set checks [dict create]
    set lines [list "# code device vds_v vdsat_v margin_v"]
    foreach code $headroom::codes {
        set parameters {}
        foreach bit [meas::code_bits $code] index {0 1 2 3 4 5} {
            lappend parameters b$index=$bit
        }
        set body [join [list \
            ".include benches/lib/macro.sp" \
            ".param $parameters" \
            "vsup sup 0 pwl(0 0 10u \{vdd\})" \
            "rsup sup vdd 0.5" \
            "vpd pd_drv 0 0" \
            "rpd pd_drv pd 1k" \
            .control \
            "save [join $traces]" \
            "tran 20n $headroom::stop $headroom::start uic" \
            "set wr_vecnames" \
            "set wr_singlescale" \
            "wrdata headroom_code$code.txt [join $traces]" \
            .endc] \n]
        set path [file join $folder headroom_code$code.sp]
        spice::write_file $path [spice::deck \
            "* headroom: stack devices 30 us after a 10 us ramp, code $code" \
            [set trial::header] [spice::setting SIGNOFF_NETLIST] $body]
        spice::run $path

        set data [spice::read_wrdata [file join $folder headroom_code$code.txt]]
        set check [meas::start_check [spice::vector $data time] [spice::vector $data v(vref)] \
            [spice::vector $data v(xdut.b)] [spice::vector $data v(xdut.xcore.e2)] \
            $headroom::check $code]
        dict set checks $code $check

        set table [meas::headroom_table $data $devices]
        set margins [dict create]
        dict for {name row} $table {
            dict set margins $name [lindex $row 2]
            lappend lines [format "%d %s %.6g %.6g %.6g" $code $name {*}$row]
        }
        dict set leasts $code [meas::least_headroom $margins]
    }
    spice::write_file [file join $folder headroom_devices.txt] [join $lines \n]\n

    # one start check for the run: every code must have started
    set started 1
    set drop {}
    dict for {code check} $checks {
        trial::say vref_code${code}_v [dict get $check vref_v]
        if {![dict get $check started]} {
            set started 0
        }
        if {$drop eq {} || [dict get $check leg_drop_v] < $drop} {
            set drop [dict get $check leg_drop_v]
        }
    }
    trial::say started $started %d
    trial::say leg_drop_v $drop
    dict for {code check} $checks {
        trial::assert_start $check "30 us after the ramp at code $code"
    }

    lassign [meas::worst_code $leasts] code least margin
    trial::say devices [dict size $margins] %d
    dict for {each pair} $leasts {
        trial::say margin_code${each}_mv [expr {[lindex $pair 1] * 1e3}]
    }
    trial::say margin_mv [expr {$margin * 1e3}]
    puts "note: least headroom in $least at code $code"
}
