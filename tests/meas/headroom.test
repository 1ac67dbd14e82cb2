package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches meas headroom.tcl]

set cases [file join $root tests cases meas]
proc case {name} {
    spice::read_file [file join $::cases $name]
}

proc names {devices} {
    set found {}
    foreach device $devices {
        lappend found [dict get $device name]
    }
    return $found
}

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

# netlist reading
test instances-schematic {every kit MOS of a schematic cell, capacitors and continuations aside} -body {
    names [meas::mos_instances [case headroom_cells.spice] aroref_bias]
} -result {xseed xnd xrs xrc xnc xsp xfl1 xtd xoff xhw xhv}

test instances-terminals {drain, gate, source and body of a continued line} -body {
    set seed [lindex [meas::mos_instances [case headroom_cells.spice] aroref_bias] 0]
    list [dict get $seed d] [dict get $seed g] [dict get $seed s] [dict get $seed b] [dict get $seed model]
} -result {vbn vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt}

test instances-extracted {renumbered devices of an extracted cell, resistor aside} -body {
    names [meas::mos_instances [case headroom_cells.spice] aroref_amp]
} -result {x0 x1 x2 x3 x4 x5}

test instances-no-cell {a cell missing from the netlist fails} -body {
    meas::mos_instances [case headroom_cells.spice] aroref_mirror
} -returnCodes error -result {meas: no subcircuit aroref_mirror in the netlist}

test instances-garbled {a MOS line without its body terminal fails} -body {
    meas::mos_instances [case headroom_garbled.spice] aroref_ctat
} -returnCodes error -match glob -result {*is no MOS instance with drain, gate, source and body}

test instances-unended {a subcircuit without .ends fails} -body {
    meas::mos_instances [case headroom_unended.spice] aroref_ctat
} -returnCodes error -result {meas: subcircuit aroref_ctat has no .ends}

test instances-empty-file {an empty netlist fails} -body {
    meas::mos_instances {} aroref_amp
} -returnCodes error -result {meas: no subcircuit aroref_amp in the netlist}

# stack selection
test stack-schematic {sources and sinks on bias lines, not diodes, replicas or the kick hold in triode, logic or off devices} -body {
    names [meas::stack_devices [meas::mos_instances [case headroom_cells.spice] aroref_bias] aroref_bias]
} -result {xseed xnc}

test stack-extracted {selection by gate net survives renumbering and lower-case nets} -body {
    names [meas::stack_devices [meas::mos_instances [case headroom_cells.spice] aroref_amp] aroref_amp]
} -result {x1 x3 x4}

test stack-unknown-cell {a cell with no listed stack nets fails} -body {
    meas::stack_devices {} aroref_osc
} -returnCodes error -result {meas: no stack nets are listed for aroref_osc}

# top level
test paths-top {instance path of each cell, a continued line and a second copy included} -body {
    set paths [meas::cell_paths [case headroom_top.spice] aroref]
    list [dict get $paths aroref_core] [dict get $paths aroref_amp] [dict get $paths aroref_bias]
} -result {xdut.xcore xdut.xamp {xdut.xbias xdut.xbias2}}

test paths-no-top {a top level without the macro fails} -body {
    meas::cell_paths [case headroom_cells.spice] aroref
} -returnCodes error -result {meas: no subcircuit aroref in the top level}

test vectors-name {vds and vdsat of the model's own device under the instance} -body {
    join [meas::headroom_vectors xdut.xamp [dict create name x1 model sky130_fd_pr__nfet_01v8]]
} -result {@m.xdut.xamp.x1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamp.x1.msky130_fd_pr__nfet_01v8[vdsat]}

# reduction
test headroom-nmos {0.25 V across a device that needs 0.05 V leaves 0.2 V} -body {
    meas::headroom 0.25 0.05 nmos
} -match near -result {0.2 1e-12}

test headroom-pmos {a PMOS reports negative vds and vdsat, its headroom is in magnitudes} -body {
    meas::headroom -0.7 -0.3 pmos
} -match near -result {0.4 1e-12}

test headroom-triode {a device below its vdsat has negative headroom} -body {
    meas::headroom 0.1 0.12 tail
} -match near -result {-0.02 1e-12}

test headroom-garbled {a value that is no number fails} -body {
    meas::headroom nan 0.1 tail
} -returnCodes error -result {meas: vds of tail is "nan", not a number}

test table-last-point {the table reads the last point of each trace} -body {
    set data [spice::read_wrdata [file join $cases headroom_wrdata.txt]]
    set devices [list \
        [list xdut.xamp.x1 {*}[meas::headroom_vectors xdut.xamp [dict create name x1 model sky130_fd_pr__nfet_01v8]]] \
        [list xdut.xbias.xseed {*}[meas::headroom_vectors xdut.xbias [dict create name xseed model sky130_fd_pr__pfet_01v8_lvt]]]]
    set table [meas::headroom_table $data $devices]
    list [format %.3f [lindex [dict get $table xdut.xamp.x1] 2]] [format %.3f [lindex [dict get $table xdut.xbias.xseed] 2]]
} -result {0.200 0.400}

test table-missing {a device with no trace fails} -body {
    set data [spice::read_wrdata [file join $cases headroom_wrdata.txt]]
    meas::headroom_table $data [list [list xdut.xctat.xtail @m.xdut.xctat.xtail.msky130_fd_pr__nfet_01v8\[vds\] @m.xdut.xctat.xtail.msky130_fd_pr__nfet_01v8\[vdsat\]]]
} -returnCodes error -match glob -result {spice: no vector @m.xdut.xctat.xtail*}

test least-first {the least of two is found when it comes first} -body {
    meas::least_headroom {xnc 0.12 xtail 0.31}
} -result {xnc 0.12}

test least-second {the least of two is found when it comes second} -body {
    meas::least_headroom {xtail 0.31 xnc 0.12}
} -result {xnc 0.12}

test least-negative {a device in triode is the least} -body {
    meas::least_headroom {xpa 0.2 xtail -0.004 xnc 0.05}
} -result {xtail -0.004}

# worst over trim codes
test worst-code-last {the worst code is found when it comes last} -body {
    meas::worst_code {0 {xdut.xmir.xpc 0.1686} 32 {xdut.xmir.xpc 0.168} 63 {xdut.xmir.xuc2 0.0636}}
} -result {63 xdut.xmir.xuc2 0.0636}

test worst-code-first {the worst code is found when it comes first} -body {
    meas::worst_code {63 {xdut.xmir.xuc2 0.0636} 32 {xdut.xmir.xpc 0.168} 0 {xdut.xmir.xpc 0.1686}}
} -result {63 xdut.xmir.xuc2 0.0636}

test worst-code-negative {a device in triode at one code is the worst} -body {
    meas::worst_code {0 {xdut.xamp.xtail 0.164} 63 {xdut.xbias.xhv -0.049}}
} -result {63 xdut.xbias.xhv -0.049}

test worst-code-empty {no code fails} -body {
    meas::worst_code {}
} -returnCodes error -result {meas: no code to take the worst headroom of}

test worst-code-bad-code {a code outside six bits fails} -body {
    meas::worst_code {64 {xdut.xmir.xco 0.13}}
} -returnCodes error -result {meas: code 64 is not a 6-bit code}

test worst-code-garbled {a least headroom without its margin fails} -body {
    meas::worst_code {0 {xdut.xmir.xco 0.13} 63 xdut.xmir.xco}
} -returnCodes error -result {meas: least headroom at code 63 is "xdut.xmir.xco", not a device and a margin}

test worst-code-not-number {a margin that is no number fails} -body {
    meas::worst_code {32 {xdut.xmir.xco nan}}
} -returnCodes error -result {meas: headroom at code 32 is "nan", not a number}

test least-empty {no device fails} -body {
    meas::least_headroom {}
} -returnCodes error -result {meas: no stack device to take the least headroom of}

test least-garbled {a margin that is no number fails} -body {
    meas::least_headroom {xpa 0.2 xnc {}}
} -returnCodes error -result {meas: headroom of xnc is "", not a number}

cleanupTests
