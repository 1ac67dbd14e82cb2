source [file join [file dirname [info script]] search.tcl]
source [file join [file dirname [info script]] .. lib spice.tcl]

namespace eval meas {
    # Gate lines of the stack devices in each cell, and the drains of devices that work
    # in triode by design (a logic level, the replica source of the cascode bias, the
    # hold device of the kick, whose drain HK sits near VSS while the hold is on).
    # Internal nets named here must keep their names in a drawn cell, so they are
    # labelled in its layout. In aroref_mirror node A gates only the cascode of the trim
    # reference.
    variable stack_nets {
        aroref_core    {gates {} triode {}}
        aroref_amp     {gates {VBN VBNF D1} triode {}}
        aroref_ctat    {gates {VBN DA} triode {}}
        aroref_bias    {gates {VGP VBN VBPC} triode {TRIP VBPR HK}}
        aroref_startup {gates {VGP VGC VBPC} triode {}}
        aroref_mirror  {gates {VGP VGC VGPF VGCF VGT VBPC DN A} triode {}}
    }

    variable mos_pattern {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$}
}

# the lines of a netlist with continuation lines joined and comments dropped
proc meas::netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> more]} {
            if {$lines eq {}} {
                error "meas: the netlist begins with a continuation line"
            }
            lset lines end "[lindex $lines end] $more"
        } elseif {![regexp {^\s*(\*|$)} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# every kit MOS instance of a subcircuit, as dicts of name, model, d, g, s and b
proc meas::mos_instances {text cell} {
    variable mos_pattern
    set lines [netlist_lines $text]
    set first [lsearch -regexp $lines "(?i)^\\.subckt\\s+${cell}(\\s|\$)"]
    if {$first < 0} {
        error "meas: no subcircuit $cell in the netlist"
    }
    set found {}
    foreach line [lrange $lines $first+1 end] {
        if {[regexp -nocase {^\.ends} $line]} {
            return $found
        }
        if {[regexp -nocase {^\.subckt} $line]} {
            break
        }
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words {}
        foreach word [regexp -all -inline {\S+='[^']*'|\S+} $line] {
            if {![string match *=* $word]} {
                lappend words [string tolower $word]
            }
        }
        set model [lsearch -all -inline -regexp $words $mos_pattern]
        if {$model eq {}} {
            continue
        }
        if {[llength $model] != 1 || [lindex $words 5] ne $model || [llength $words] != 6} {
            error "meas: \"$line\" in $cell is no MOS instance with drain, gate, source and body"
        }
        lassign $words name d g s b
        lappend found [dict create name $name model $model d $d g $g s $s b $b]
    }
    error "meas: subcircuit $cell has no .ends"
}

# The stack devices among the MOS instances of a cell: gate on one of the cell's gate
# lines, and neither diode-connected, shorted, off (gate on source) nor in triode by design.
proc meas::stack_devices {instances cell} {
    variable stack_nets
    if {![dict exists $stack_nets $cell]} {
        error "meas: no stack nets are listed for $cell"
    }
    set gates [string tolower [dict get $stack_nets $cell gates]]
    set triode [string tolower [dict get $stack_nets $cell triode]]
    set found {}
    foreach device $instances {
        dict with device {}
        if {$g ni $gates || $d eq $g || $d eq $s || $g eq $s || $d in $triode} {
            continue
        }
        lappend found $device
    }
    return $found
}

# the vectors of vds and vdsat of a device under an instance path such as xdut.xamp
proc meas::headroom_vectors {path device} {
    set inner "@m.[string tolower $path].[dict get $device name].m[dict get $device model]"
    list "${inner}\[vds\]" "${inner}\[vdsat\]"
}

# instance paths of the leaf cells under xdut, from the top level's own subcircuit in text,
# as a dict from cell to a list of paths
proc meas::cell_paths {text top} {
    set lines [netlist_lines $text]
    set first [lsearch -regexp $lines "(?i)^\\.subckt\\s+${top}(\\s|\$)"]
    if {$first < 0} {
        error "meas: no subcircuit $top in the top level"
    }
    set paths [dict create]
    foreach line [lrange $lines $first+1 end] {
        if {[regexp -nocase {^\.ends} $line]} {
            return $paths
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match x* [lindex $words 0]]} {
            dict lappend paths [lindex $words end] xdut.[lindex $words 0]
        }
    }
    error "meas: subcircuit $top has no .ends"
}

# VDS less VDSAT of a device in volts, magnitudes for either polarity
proc meas::headroom {vds vdsat what} {
    number $vds "vds of $what"
    number $vdsat "vdsat of $what"
    expr {abs($vds) - abs($vdsat)}
}

# the least headroom of a dict from device to margin, as a list of device and margin
proc meas::least_headroom {margins} {
    if {[dict size $margins] == 0} {
        error "meas: no stack device to take the least headroom of"
    }
    set least {}
    dict for {device margin} $margins {
        number $margin "headroom of $device"
        if {$least eq {} || $margin < [lindex $least 1]} {
            set least [list $device $margin]
        }
    }
    return $least
}

# The worst of the least headroom at each trim code, from a dict from code to a list of
# device and margin, as a list of code, device and margin
proc meas::worst_code {leasts} {
    if {[dict size $leasts] == 0} {
        error "meas: no code to take the worst headroom of"
    }
    set worst {}
    dict for {value least} $leasts {
        code $value
        if {[llength $least] != 2} {
            error "meas: least headroom at code $value is \"$least\", not a device and a margin"
        }
        lassign $least device margin
        number $margin "headroom at code $value"
        if {$worst eq {} || $margin < [lindex $worst 2]} {
            set worst [list $value $device $margin]
        }
    }
    return $worst
}

# Headroom of each device at the last point of a trace dict from wrdata. devices holds
# lists of name, vds vector and vdsat vector; the result is a dict from name to vds,
# vdsat and margin.
proc meas::headroom_table {data devices} {
    set table [dict create]
    foreach device $devices {
        lassign $device name vds_vector vdsat_vector
        set vds [lindex [spice::vector $data $vds_vector] end]
        set vdsat [lindex [spice::vector $data $vdsat_vector] end]
        dict set table $name [list $vds $vdsat [headroom $vds $vdsat $name]]
    }
    return $table
}
