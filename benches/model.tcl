set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib restored.tcl]
source [file join $root benches meas search.tcl]
source [file join $root benches meas started.tcl]
source [file join $root benches meas fit.tcl]
source [file join $root benches meas sweep.tcl]
source [file join $root benches meas yield.tcl]
source [file join $root benches meas block.tcl]
source [file join $root benches meas average.tcl]
source [file join $root benches meas settle.tcl]

namespace eval model {
    variable temps {-20 -5 10 27 40 55 70 85}
    variable mirror_temps {-20 27 85}
    variable trim_temp 27
    variable trim_vdd 1.8
    variable target 0.8
    variable tcheck 49.9e-6
    variable slow_ramp 100e-6
    variable slow_hold 140e-6
    variable low_vdd 0.5
    variable gate_low 0.5
    variable gate_high 1.1
    variable gate_coarse 0.02
    variable gate_fine 0.002
    variable offset_span 0.003
    variable offset_coarse 0.0002
    variable offset_fine 0.00001
    variable t0 300.15
    variable tnom 25.0
    variable trim_points {0 16 32 48 63}
    variable parts 10000
    variable seed 20240601
    variable figures {}

    # mismatch coefficients of the kit, "Matching constants" in models_global.spice of
    # the sky130 continuous models: sigma of one device is the figure over sqrt(W L)
    variable match_nfet 3.356e-3
    variable match_nfet_lvt 5.456e-3
    variable match_pfet 5.856e-3
    variable match_pfet_lvt 1.089e-2
    variable match_xhigh_po 4.640e-2
    # pnp_05v5_W3p40L3p40 in models_bjt.spice scales the W0p68L0p68 IS figure by 0.13
    variable match_pnp_is [expr {0.13 * 1.662e-2}]
}

proc model::figure {name value {format %.4f}} {
    variable figures
    fit::number $value $name
    set text [format $format $value]
    lappend figures $name $text
    puts "$name = $text"
}

proc model::deck {name body {header {}}} {
    set folder [spice::setting SIGNOFF_DIR]
    if {$header eq {}} {
        set header [spice::read_file [spice::setting SIGNOFF_HEADER]]
    }

    # traces left by an earlier run must not pass for this one's
    file delete {*}[glob -nocomplain -directory $folder -- $name.*.txt]

    set path [file join $folder $name.sp]
    spice::write_file $path [spice::deck "* model bench: $name" $header \
        [spice::setting SIGNOFF_NETLIST] $body]
    spice::run $path
}

proc model::control {} {
    return ".control\nset wr_vecnames\nset wr_singlescale\n"
}

# vectors of the trace file that deck wrote under label, the swept scale first
proc model::trace {deck label vectors} {
    set data [spice::read_wrdata [file join [spice::setting SIGNOFF_DIR] $deck.$label.txt]]
    set found [list [dict get $data [lindex [dict keys $data] 0]]]
    foreach vector $vectors {
        lappend found [spice::vector $data $vector]
    }
    return $found
}

# the stimulus of benches/core.sp, without its control block
# ngspice echoes a value with six digits, too few for the differences of the mirror
# currents, so operating points are written with wrdata as well
proc model::op_lines {deck label vectors} {
    return "  op\n  wrdata $deck.$label.txt $vectors\n"
}

proc model::op_values {deck label vectors} {
    set values [lrange [trace $deck $label $vectors] 1 end]
    foreach value $values vector $vectors {
        if {[llength $value] != 1} {
            error "model: $vector of $deck $label holds [llength $value] values, not one"
        }
    }
    return $values
}

proc model::core_stimulus {} {
    global root
    set lines [split [spice::read_file [file join $root benches core.sp]] \n]
    set end [lsearch -regexp $lines {^\.control}]
    if {$end < 2} {
        error "model: benches/core.sp has no control block"
    }
    join [lrange $lines 1 $end-1] \n
}

# block run 1: Q1's VEB and the balance current, R1 and R2, over temperature
proc model::core_run {} {
    variable temps
    set vectors {v(a) v(b) v(xdut.e2) i(ez)}
    set body [core_stimulus]
    append body "\n[control]save $vectors\n"
    foreach temp $temps {
        append body "option temp=$temp\ndc iforce 1u 4u 0.05u\nwrdata core.$temp.txt $vectors\n"
    }
    append body ".endc\n"
    deck core $body

    set records {}
    foreach temp $temps {
        lassign [trace core $temp $vectors] sweep a b e2 ez
        set found [block::balance $sweep $a $b [dict create veb $a vb $b ve2 $e2 iz $ez]]
        dict with found {
            if {$at <= 0 || $veb < 0.3 || $veb > 1.0 || $iz >= 0} {
                error "model: core run at $temp C has no sane balance (ip $at, veb $veb, iz $iz)"
            }
        }
        lappend records [dict create temp $temp ip $at veb [dict get $found veb] \
            vb [dict get $found vb] ve2 [dict get $found ve2] iz [dict get $found iz]]
    }
    return $records
}

proc model::trim_lines {code supply} {
    set lines {}
    foreach bit [meas::code_bits $code] index {0 1 2 3 4 5} {
        lappend lines "  alter vt$index dc=[expr {$bit * $supply}]"
    }
    join $lines \n
}

proc model::mirror_devices {} {
    return {
        xpa pfet_01v8_lvt xpz pfet_01v8_lvt xpo pfet_01v8_lvt xpc pfet_01v8_lvt
        xpt pfet_01v8_lvt xdn nfet_01v8 xdt0 pfet_01v8 xu0_0 pfet_01v8
    }
}

# Gate drives of source at which the current of sense reaches its target at each
# temperature: a coarse sweep in one run, then a fine one about the crossing in the
# next. setups holds the deck lines of each temperature, extras lines for the coarse
# run alone.
proc model::find_gate {name circuit setups source sense targets {extras {}}} {
    variable gate_low
    variable gate_high
    variable gate_coarse
    variable gate_fine

    set body $circuit[control]
    dict for {temp lines} $setups {
        append body $lines
        if {[dict exists $extras $temp]} {
            append body [dict get $extras $temp]
        }
        append body "  dc $source $gate_low $gate_high $gate_coarse\n  wrdata $name.coarse$temp.txt i($sense)\n"
    }
    deck $name $body.endc\n

    set body $circuit[control]
    dict for {temp lines} $setups {
        lassign [trace $name coarse$temp [list i($sense)]] drives currents
        set drive [block::drive $drives $currents [dict get $targets $temp] "current of $sense at $temp C"]
        set low [expr {$drive - $gate_coarse}]
        set high [expr {$drive + $gate_coarse}]
        append body $lines "  dc $source $low $high $gate_fine\n  wrdata ${name}_fine.fine$temp.txt i($sense)\n"
    }
    deck ${name}_fine $body.endc\n

    set found [dict create]
    dict for {temp lines} $setups {
        lassign [trace ${name}_fine fine$temp [list i($sense)]] drives currents
        dict set found $temp [block::drive $drives $currents [dict get $targets $temp] "current of $sense at $temp C"]
    }
    return $found
}

# block run 2: the mirror with the bias generator, legs held at the core's currents,
# VREF held at the target; output currents give the copies, the trim weights and R3
proc model::mirror_run {core vdd} {
    variable mirror_temps
    variable trim_temp
    variable target
    set circuit [string map [list @VDD $vdd @VREF $target] {
xmir vdd 0 vgp vgc vbpc a b z vref t0 t1 t2 t3 t4 t5 pdi pdb kick aroref_mirror
xbias vdd 0 vgp vbn vbpc pdi pdb wake kick aroref_bias
vsup vdd 0 dc @VDD
vgp vdd vgp dc 0.75
vgc vdd vgc dc 0.8
va a 0 dc 0.7
vb b 0 dc 0.7
vz z 0 dc 0.7
vref vref 0 dc @VREF
vpdi pdi 0 dc 0
epdb pdb 0 vdd 0 1
vkick kick 0 dc 0
vwake wake 0 dc 0
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc 0
}]
    set legs [dict create]
    set ptat_targets [dict create]
    set ctat_targets [dict create]
    foreach record $core {
        dict with record {
            if {[lsearch -exact $mirror_temps $temp] >= 0} {
                dict set legs $temp "  option temp=$temp\n  alter va dc=$veb\n  alter vb dc=$veb\n  alter vz dc=$veb\n"
                dict set ptat_targets $temp $ip
                dict set ctat_targets $temp [expr {-$iz}]
            }
        }
    }

    # gates off, then the PTAT gate
    set setups [dict create]
    set extras [dict create]
    dict for {temp lines} $legs {
        dict set setups $temp "$lines[trim_lines 0 $vdd]\n  alter vgp dc=0\n  alter vgc dc=0\n"
        dict set extras $temp [op_lines mirror_ptat off$temp i(vref)]
    }
    set vsg_p [find_gate mirror_ptat $circuit $setups vgp va $ptat_targets $extras]

    # the CTAT gate with the PTAT gate held
    dict for {temp lines} $legs {
        dict set setups $temp "$lines[trim_lines 0 $vdd]\n  alter vgp dc=[dict get $vsg_p $temp]\n  alter vgc dc=0\n"
        dict set extras $temp [op_lines mirror_ctat ptat$temp {i(vref) i(va) i(vb) v(vbn) v(vbpc)}]
    }
    set vsg_c [find_gate mirror_ctat $circuit $setups vgc vz $ctat_targets $extras]

    # both gates held: output currents, trim bits and devices
    set body $circuit[control]
    dict for {temp lines} $legs {
        append body $lines [trim_lines 0 $vdd]\n
        append body "  alter vgp dc=[dict get $vsg_p $temp]\n  alter vgc dc=[dict get $vsg_c $temp]\n"
        append body [op_lines mirror_held all$temp {i(vref) i(vz)}]
        append body [trim_lines 63 $vdd]\n [op_lines mirror_held top$temp i(vref)]
        if {$temp == $trim_temp} {
            foreach bit {0 1 2 3 4 5} {
                append body [trim_lines [expr {1 << $bit}] $vdd]\n [op_lines mirror_held bit$bit i(vref)]
            }
            foreach {device type} [mirror_devices] {
                set name "@m.xmir.$device.msky130_fd_pr__$type"
                append body "  echo \"device name $device gm \$&$name\[gm\] id \$&$name\[id\]\"\n"
            }
            append body [trim_lines 32 $vdd]\n [op_lines mirror_held base i(vref)]
        }
    }
    set log [deck mirror_held $body.endc\n]

    # supply step with the legs held at the same currents
    set high [expr {$vdd + 0.1}]
    set step [dict get $legs $trim_temp]
    append step "  alter vsup dc=$high\n[trim_lines 32 $high]\n"
    set targets [dict create $trim_temp [dict get $ptat_targets $trim_temp]]
    set setups [dict create $trim_temp "$step  alter vgc dc=[dict get $vsg_c $trim_temp]\n"]
    set step_p [dict get [find_gate mirror_step_ptat $circuit $setups vgp va $targets] $trim_temp]
    set targets [dict create $trim_temp [dict get $ctat_targets $trim_temp]]
    set setups [dict create $trim_temp "$step  alter vgp dc=$step_p\n"]
    set step_c [dict get [find_gate mirror_step_ctat $circuit $setups vgc vz $targets] $trim_temp]
    set body "$circuit[control]$step  alter vgp dc=$step_p\n  alter vgc dc=$step_c\n"
    append body [op_lines mirror_supply high i(vref)]
    deck mirror_supply $body.endc\n

    set points {}
    dict for {temp lines} $legs {
        lassign [op_values mirror_ptat off$temp i(vref)] i_off
        lassign [op_values mirror_ctat ptat$temp {i(vref) i(va) i(vb) v(vbn) v(vbpc)}] \
            i_ptat leg_a leg_b vbn vbpc
        lassign [op_values mirror_held all$temp {i(vref) i(vz)}] i_all leg_z
        lassign [op_values mirror_held top$temp i(vref)] i_top
        lappend points [dict create temp $temp ip [dict get $ptat_targets $temp] \
            ic [dict get $ctat_targets $temp] i_off $i_off i_ptat $i_ptat i_all $i_all \
            i_top $i_top leg_a $leg_a leg_b $leg_b leg_z $leg_z vsg_p [dict get $vsg_p $temp] \
            vsg_c [dict get $vsg_c $temp] vbn $vbn vbpc $vbpc]
    }
    set bits {}
    foreach bit {0 1 2 3 4 5} {
        lappend bits [dict create index $bit current [op_values mirror_held bit$bit i(vref)]]
    }
    dict create \
        points $points \
        bits $bits \
        devices [fit::records $log device {gm id}] \
        supply [dict create step 0.1 base [op_values mirror_held base i(vref)] \
            high [op_values mirror_supply high i(vref)]]
}

# instances of a subcircuit in a netlist, as lists of name, nodes and a dict of
# parameters
proc model::instances {netlist cell} {
    set lines [split [spice::read_file $netlist] \n]
    set first [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
    if {$first < 0} {
        error "model: no subcircuit $cell in $netlist"
    }
    set found {}
    for {set index [expr {$first + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\.ends} $line]} {
            return $found
        }
        while {[regexp {^\+(.*)$} [lindex $lines $index+1] -> more]} {
            append line " $more"
            incr index
        }
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words {}
        set params [dict create]
        foreach word [regexp -all -inline {\S+='[^']*'|\S+} $line] {
            if {[regexp {^([A-Za-z_]\w*)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] [string trim $value ']
            } else {
                lappend words $word
            }
        }
        lappend found [list [string tolower [lindex $words 0]] [string tolower [lrange $words 1 end-1]] \
            [string tolower [lindex $words end]] $params]
    }
    error "model: subcircuit $cell in $netlist has no .ends"
}

# gate area in um2 of the MOS instances of cell whose drain and gate are as given
proc model::gate_area {netlist cell model drain gate} {
    set area 0.0
    set names {}
    foreach instance [instances $netlist $cell] {
        lassign $instance name nodes type params
        if {$type ne $model || [lindex $nodes 0] ne $drain || [lindex $nodes 1] ne $gate} {
            continue
        }
        foreach key {w l} {
            if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
                error "model: $cell $name has no plain $key"
            }
        }
        set fingers 1
        if {[dict exists $params nf]} {
            set fingers [dict get $params nf]
        }
        if {![string is integer -strict $fingers] || $fingers != 1} {
            error "model: $cell $name has nf=$fingers, and only single fingers are read"
        }
        set area [expr {$area + [dict get $params w] * [dict get $params l]}]
        lappend names $name
    }
    if {$names eq {}} {
        error "model: no $model in $cell with drain $drain and gate $gate"
    }
    list $area $names
}

# segments of res_xhigh_po in the chain from node start to node stop, and their size
proc model::segments {netlist cell start stop} {
    set links [dict create]
    set size {}
    foreach instance [instances $netlist $cell] {
        lassign $instance name nodes type params
        if {![string match sky130_fd_pr__res_xhigh_po* $type]} {
            continue
        }
        lassign $nodes a b
        if {$a eq $b} {
            continue
        }
        dict lappend links $a [list $b $name]
        dict lappend links $b [list $a $name]
        set width [string map {p .} [lindex [regexp -inline {_(\d+p\d+)$} $type] 1]]
        if {$width eq {} || ![dict exists $params l]} {
            error "model: $cell $name has no width in its model name or no l"
        }
        set size [list $width [dict get $params l]]
    }
    set node $start
    set previous {}
    set count 0
    while {$node ne $stop} {
        if {![dict exists $links $node]} {
            error "model: the chain from $start in $cell ends at $node"
        }
        set next [lsearch -all -inline -not -index 1 [dict get $links $node] $previous]
        if {[llength $next] < 1} {
            error "model: the chain from $start in $cell ends at $node"
        }
        if {[llength $next] > 1} {
            error "model: node $node in the chain from $start in $cell branches"
        }
        lassign [lindex $next 0] node previous
        incr count
        if {$count > 1000} {
            error "model: no end to the chain from $start in $cell"
        }
    }
    list $count {*}$size
}

proc model::pnp_units {netlist emitter} {
    set count 0
    foreach instance [instances $netlist aroref_core] {
        lassign $instance name nodes type
        if {[string match sky130_fd_pr__pnp_05v5* $type] && [lindex $nodes 2] eq $emitter} {
            incr count
        }
    }
    if {$count == 0} {
        error "model: no pnp unit on $emitter in aroref_core"
    }
    return $count
}

# key of the mirror points at temp, linear between the temperatures run
proc model::between {points key temp} {
    set temps [fit::column $points temp]
    set values [fit::column $points $key]
    for {set index 1} {$index < [llength $temps]} {incr index} {
        set low [lindex $temps $index-1]
        set high [lindex $temps $index]
        if {$temp >= $low && $temp <= $high} {
            set share [expr {double($temp - $low) / ($high - $low)}]
            return [expr {[lindex $values $index-1] * (1.0 - $share) + [lindex $values $index] * $share}]
        }
    }
    error "model: $temp C lies outside the mirror runs ([join $temps {, }] C)"
}

# block run 3: offsets of the PTAT op-amp (core pair and amp) and the CTAT OTA, where
# their outputs reach the gate voltages of the mirror run
proc model::offset_run {core mirror vdd pair_devices} {
    variable trim_temp
    variable offset_span
    variable offset_coarse
    variable offset_fine
    set circuit [string map [list @VDD $vdd] {
xcore pa pb pz pd1 pd2 ptail 0 aroref_core
xamp vdd 0 pd1 pd2 ptail nbias pvgp pa pb pwake aroref_amp
xota vdd 0 ca cz nbias cvgc aroref_ctat
vsup vdd 0 dc @VDD
vpa pa 0 dc 0.7
vpb pb 0 dc 0.7
vpz pz 0 dc 0.7
vca ca 0 dc 0.7
vcz cz 0 dc 0.7
vnb nbias 0 dc 0.7
vpw pwake 0 dc 0
}]
    set points [dict get $mirror points]
    set settings [dict create]
    foreach record $core {
        set temp [dict get $record temp]
        set veb [dict get $record veb]
        dict set settings $temp [string map [list @T $temp @V $veb @B [between $points vbn $temp]] {
  option temp=@T
  alter vpa dc=@V
  alter vpb dc=@V
  alter vpz dc=@V
  alter vca dc=@V
  alter vcz dc=@V
  alter vnb dc=@B
}]
    }

    # each output against its input, swept about VEB, then finely about the crossing
    set body "$circuit[control]save v(pvgp) v(cvgc)\n"
    foreach record $core {
        set temp [dict get $record temp]
        set veb [dict get $record veb]
        set low [expr {$veb - $offset_span}]
        set high [expr {$veb + $offset_span}]
        append body [dict get $settings $temp]
        append body "  dc vpb $low $high $offset_coarse\n  wrdata offset.amp$temp.txt v(pvgp)\n"
        append body "  dc vcz $low $high $offset_coarse\n  wrdata offset.ota$temp.txt v(cvgc)\n"
    }
    deck offset $body.endc\n

    set outputs [dict create]
    set body "$circuit[control]save v(pvgp) v(cvgc)\n"
    foreach record $core {
        set temp [dict get $record temp]
        set vgp [expr {$vdd - [between $points vsg_p $temp]}]
        set vgc [expr {$vdd - [between $points vsg_c $temp]}]
        dict set outputs $temp [list $vgp $vgc]
        append body [dict get $settings $temp]
        foreach {label source vector level} [list amp vpb v(pvgp) $vgp ota vcz v(cvgc) $vgc] {
            lassign [trace offset $label$temp [list $vector]] sweep output
            set input [block::drive $sweep $output $level "$vector at $temp C"]
            set low [expr {$input - 1.5 * $offset_coarse}]
            set high [expr {$input + 1.5 * $offset_coarse}]
            append body "  dc $source $low $high $offset_fine\n  wrdata offset_fine.$label$temp.txt $vector\n"
        }
    }
    deck offset_fine $body.endc\n

    set found {}
    set inputs [dict create]
    foreach record $core {
        set temp [dict get $record temp]
        set veb [dict get $record veb]
        set crossings {}
        foreach label {amp ota} vector {v(pvgp) v(cvgc)} level [dict get $outputs $temp] {
            lassign [trace offset_fine $label$temp [list $vector]] sweep output
            lappend crossings [block::drive $sweep $output $level "$vector at $temp C"]
        }
        lassign $crossings amp_input ota_input
        dict set inputs $temp $crossings
        lappend found [dict create temp $temp amp [expr {$veb - $amp_input}] ctat [expr {$ota_input - $veb}]]
    }

    # devices at the inputs found
    lassign [dict get $inputs $trim_temp] amp_input ota_input
    set body "$circuit[control][dict get $settings $trim_temp]"
    append body "  alter vpb dc=$amp_input\n  alter vcz dc=$ota_input\n  op\n"
    foreach {label name} [list pair "@m.xcore.[lindex $pair_devices 0].msky130_fd_pr__nfet_01v8_lvt" \
            load @m.xamp.xl1.msky130_fd_pr__pfet_01v8_lvt \
            ota_pair @m.xota.xmb.msky130_fd_pr__nfet_01v8_lvt \
            ota_load @m.xota.xla.msky130_fd_pr__pfet_01v8_lvt] {
        append body "  echo \"device name $label gm \$&$name\[gm\] id \$&$name\[id\]\"\n"
    }
    set log [deck offset_devices $body.endc\n]
    dict create points $found devices [fit::records $log device {gm id}]
}

# block run 4: output impedance of the mirror at its operating point, for R3 and the
# output capacitance
proc model::output_run {core mirror vdd} {
    variable trim_temp
    set record [fit::record $core temp $trim_temp]
    set point [fit::record [dict get $mirror points] temp $trim_temp]
    set body [string map [list @VDD $vdd @V [dict get $record veb] @P [dict get $point vsg_p] \
            @C [dict get $point vsg_c] @T $trim_temp] {
xmir vdd 0 vgp vgc vbpc a b z vref 0 0 0 0 0 t5 pdi pdb kick aroref_mirror
xbias vdd 0 vgp vbn vbpc pdi pdb wake kick aroref_bias
vsup vdd 0 dc @VDD
vgp vdd vgp dc @P
vgc vdd vgc dc @C
va a 0 dc @V
vb b 0 dc @V
vz z 0 dc @V
iout 0 vref dc 0 ac 1
vpdi pdi 0 dc 0
epdb pdb 0 vdd 0 1
vkick kick 0 dc 0
vwake wake 0 dc 0
et5 t5 0 vdd 0 1
}]
    # ac lin with 2 points gives only the first frequency in ngspice, so decades are run
    append body [control] "option temp=$trim_temp\nac dec 1 1e3 1e7\nwrdata output.ac.txt v(vref)\n.endc\n"
    deck output $body
    lassign [trace output ac {v(vref)}] frequencies values
    foreach index {0 end} frequency {1e3 1e7} {
        if {abs([lindex $frequencies $index] / $frequency - 1.0) > 1e-6} {
            error "model: the output run spans [lindex $frequencies 0] to [lindex $frequencies end] Hz, not 1 kHz to 10 MHz"
        }
    }
    block::impedance [lindex $frequencies 0] [lindex $values 0] [lindex $frequencies end] [lindex $values end]
}

# one res_xhigh_po segment as the cells draw it, over temperature
proc model::segment_run {name width length {header {}}} {
    variable temps
    set body "xseg top 0 0 sky130_fd_pr__res_xhigh_po_[string map {. p} $width] l=$length\n"
    append body "vseg top 0 dc 0.1\n.control\n"
    foreach temp $temps {
        append body "option temp=$temp\nop\necho \"segment temp $temp current \$&i(vseg)\"\n"
    }
    append body ".endc\n"
    set found {}
    foreach record [fit::records [deck $name $body $header] segment {temp current}] {
        dict with record {
            if {$current >= 0} {
                error "model: the segment draws $current A from 0.1 V at $temp C"
            }
            lappend found [dict create temp $temp r [expr {-0.1 / $current}]]
        }
    }
    return $found
}

proc model::fit_parameters {core mirror offsets output vdd} {
    variable t0
    variable tnom
    variable trim_temp
    variable temps
    set kelvin 273.15
    set ln8 [expr {log(8.0)}]

    set nominal [fit::record $core temp $trim_temp]
    set r1 [expr {([dict get $nominal vb] - [dict get $nominal ve2]) / [dict get $nominal ip]}]
    set r2 [expr {-[dict get $nominal veb] / [dict get $nominal iz]}]

    set kelvins {}
    set gains {}
    foreach record $core {
        set temp [expr {[dict get $record temp] + $kelvin}]
        lappend kelvins $temp
        lappend gains [expr {[dict get $record ip] * $r1 / ([fit::vt $temp] * $ln8)}]
    }
    set veb [fit::veb $kelvins [fit::column $core veb] $t0]
    lassign [fit::polynomial $kelvins $gains 1 $t0] gain gain_slope

    # copies and trim units in units of the leg currents
    set points [dict get $mirror points]
    set mirror_kelvins {}
    set copies {}
    set ctat_copies {}
    set unit_scales {}
    foreach point $points {
        dict with point {
            lappend mirror_kelvins [expr {$temp + $kelvin}]
            lappend copies [expr {($i_ptat - $i_off) / $leg_a}]
            lappend ctat_copies [expr {($i_all - $i_ptat) / $leg_z}]
            lappend unit_scales [expr {($i_top - $i_all) / $leg_a}]
        }
    }
    set point [fit::record $points temp $trim_temp]
    set r3 [expr {-$::model::target / [dict get $point i_off]}]
    lassign [fit::polynomial $mirror_kelvins $copies 1 $t0] copy copy_slope
    lassign [fit::polynomial $mirror_kelvins $ctat_copies 1 $t0] ctat_copy ctat_copy_slope
    lassign [fit::polynomial $mirror_kelvins $unit_scales 1 $t0] units units_slope

    set weights {}
    foreach bit {0 1 2 3 4 5} {
        set record [fit::record [dict get $mirror bits] index $bit]
        lappend weights [expr {([dict get $record current] - [dict get $point i_all]) / [dict get $point leg_a]}]
    }

    lassign [fit::polynomial $kelvins [fit::column [dict get $offsets points] amp] 2 $t0] \
        amp amp_slope amp_curve
    lassign [fit::polynomial $kelvins [fit::column [dict get $offsets points] ctat] 2 $t0] \
        ctat ctat_slope ctat_curve

    set supply [dict get $mirror supply]
    set slope [expr {$r3 * ([dict get $supply high] - [dict get $supply base]) / [dict get $supply step]}]

    lassign $output output_resistance cout

    set params [dict create \
        r1 $r1 r2 $r2 r3 $r3 tc1 0.0 tc2 0.0 tnom $tnom t0 $t0 \
        vg0 [dict get $veb vg0] veb0 [dict get $veb veb0] eta [dict get $veb eta] \
        ptat_gain $gain ptat_gain_tc [expr {$gain_slope / $gain}] \
        amp_offset $amp amp_offset_slope $amp_slope amp_offset_curve $amp_curve \
        ctat_offset $ctat ctat_offset_slope $ctat_slope ctat_offset_curve $ctat_curve \
        ptat_copy $copy ptat_copy_tc [expr {$copy_slope / $copy}] \
        ctat_copy $ctat_copy ctat_copy_tc [expr {$ctat_copy_slope / $ctat_copy}] \
        weight_tc [expr {$units_slope / $units}] \
        vdd0 $vdd supply_slope $slope cout $cout]
    foreach bit {0 1 2 3 4 5} weight $weights {
        dict set params weight$bit $weight
    }
    dict create params $params veb_residual_mv [dict get $veb residual_mv] \
        output_resistance $output_resistance
}

proc model::card {params} {
    set words {}
    dict for {name value} $params {
        lappend words "$name=[format %.10g $value]"
    }
    return ".model vref_model aroref [join $words]"
}

# runs the compiled model at each pair of temperature and code, with a 10 pF load;
# VREF from the operating point
proc model::model_run {name osdi params cases vdd} {
    set body "nref vdd 0 pd t0 t1 t2 t3 t4 t5 vref vref_model\n[card $params]\n"
    append body "vsup vdd 0 dc $vdd\nvpd pd 0 dc 0\ncload vref 0 10p\n"
    foreach index {0 1 2 3 4 5} {
        append body "vt$index t$index 0 dc 0\n"
    }
    append body ".control\npre_osdi $osdi\n"
    foreach item $cases {
        lassign $item temp code
        append body "  option temp=$temp\n[trim_lines $code $vdd]\n  op\n"
        append body "  echo \"model temp $temp code $code vref \$&v(vref)\"\n"
    }
    append body ".endc\n"
    fit::records [deck $name $body] model {temp code vref}
}

# the macro with its load, each pair of temperature and code a 50 us power-up read at
# tcheck, with the start check
proc model::macro_run {name cases vdd {header {}}} {
    variable tcheck
    set vectors {v(vref) v(xdut.b) v(xdut.xcore.e2)}
    set body [string map [list @VDD $vdd] {
.include benches/lib/macro.sp
vramp ramp 0 pwl(0 0 10u 1)
esup sup 0 ramp 0 {vdd}
rsup sup vdd 0.5
vpd pd_drv 0 0
rpd pd_drv pd 1k
}]
    append body [control] "save $vectors\nalter esup gain=$vdd\n"
    set index 0
    foreach item $cases {
        lassign $item temp code
        append body "  option temp=$temp\n"
        foreach bit [meas::code_bits $code] line {0 1 2 3 4 5} {
            append body "  alter et$line gain=$bit\n"
        }
        append body "  tran 20n 50u uic\n  wrdata $name.$index.txt $vectors\n"
        incr index
    }
    deck $name $body.endc\n $header

    set records {}
    set index 0
    foreach item $cases {
        lassign $item temp code
        lassign [trace $name $index $vectors] times vref b e2
        set check [meas::start_check $times $vref $b $e2 $tcheck $code]
        if {![dict get $check started]} {
            error "model: the macro has not started at $temp C, code $code (VREF\
                [format %.4f [dict get $check vref_v]] V, [format %.4f [dict get $check leg_drop_v]] V across R1)"
        }
        lappend records [dict create temp $temp code $code vref [dict get $check vref_v]]
        incr index
    }
    return $records
}

proc model::macro_code {vdd code} {
    variable trim_temp
    set record [lindex [macro_run search_$code [list [list $trim_temp $code]] $vdd] 0]
    dict get $record vref
}

# block run 5: the macro on a slow supply ramp for its turn-on and active current, then
# the leakage in power-down. The power-down state takes milliseconds to settle at tt
# (about 100 nA still flows 140 us after PD rises), so the leakage is read from an
# operating point, where PD holds every loop off.
proc model::supply_run {vdd code} {
    variable slow_ramp
    variable slow_hold
    set vectors {v(vref) v(vdd) i(vsup) v(xdut.b) v(xdut.xcore.e2)}
    set body [string map [list @RAMP $slow_ramp @HOLD $slow_hold @VDD $vdd] {
.include benches/lib/macro.sp
vsup vdd 0 pwl(0 0 @RAMP @VDD @HOLD @VDD)
vpd pd_drv 0 dc 0
rpd pd_drv pd 1k
}]
    append body [control] "save $vectors\n"
    foreach bit [meas::code_bits $code] line {0 1 2 3 4 5} {
        append body "  alter et$line gain=$bit\n"
    }
    append body "  tran 50n $slow_hold uic\n  wrdata supply.ramp.txt $vectors\n"
    append body "  alter @vsup\[pwl\] = \[ 0 $vdd 1 $vdd \]\n  alter vpd dc=$vdd\n"
    append body [op_lines supply down {v(vref) i(vsup)}] .endc\n
    deck supply $body

    lassign [trace supply ramp $vectors] times vref supplies current b e2
    set tcheck [expr {$slow_hold - 0.1e-6}]
    set check [meas::start_check $times $vref $b $e2 $tcheck $code]
    if {![dict get $check started]} {
        error "model: the macro has not started on the slow ramp"
    }
    set ramp_supplies {}
    set ramp_vref {}
    foreach time $times supply $supplies value $vref {
        if {$time <= $slow_ramp} {
            lappend ramp_supplies $supply
            lappend ramp_vref $value
        }
    }
    set turn_on [fit::turn_on $ramp_supplies $ramp_vref [dict get $check vref_v]]
    set active [expr {abs([meas::average $times $current [expr {$slow_hold - 10e-6}] $slow_hold "supply current"])}]

    lassign [op_values supply down {v(vref) i(vsup)}] vref_down current_down
    if {abs($vref_down) > 1e-3} {
        error "model: VREF is [format %.4f $vref_down] V in power-down"
    }
    dict merge $turn_on [dict create vref [dict get $check vref_v] active $active \
        down [expr {abs($current_down)}]]
}

# supply current besides R3 and the CTAT leg, in units of the PTAT leg current at the
# bench's temperature
proc model::supply_parameters {supply core params temp} {
    set record [fit::record $core temp $temp]
    set ip [expr {abs([dict get $record ip])}]
    set iz [expr {abs([dict get $record iz])}]
    set output [expr {[dict get $supply vref] / [dict get $params r3]}]
    set ptat [expr {([dict get $supply active] - $output - $iz) / $ip}]
    if {$ptat <= 0} {
        error "model: the supply current [dict get $supply active] A is no more than the output and CTAT legs"
    }
    dict create vdd_off [dict get $supply vdd_off] vdd_on [dict get $supply vdd_on] \
        supply_ptat $ptat pd_current [dict get $supply down]
}

# the compiled model on the 10 us ramp of macro_run, and its operating points with PD
# low and high; VREF and the supply current
proc model::model_supply {osdi params vdd code} {
    set vectors {v(vref) i(vsup)}
    set body "nref vdd 0 pd t0 t1 t2 t3 t4 t5 vref vref_model\n[card $params]\n"
    append body "vsup vdd 0 pwl(0 0 10u $vdd)\nvpd pd 0 dc 0\ncload vref 0 10p\n"
    foreach index {0 1 2 3 4 5} {
        append body "vt$index t$index 0 dc 0\n"
    }
    append body [control] "pre_osdi $osdi\nsave $vectors\n[trim_lines $code $vdd]\n"
    append body "  tran 20n 50u\n  wrdata model_supply.ramp.txt $vectors\n"
    append body "  alter @vsup\[pwl\] = \[ 0 $vdd 1 $vdd \]\n"
    append body [op_lines model_supply active $vectors]
    append body "  alter vpd dc=$vdd\n" [op_lines model_supply down $vectors] .endc\n
    deck model_supply $body

    lassign [trace model_supply ramp $vectors] times vref
    lassign [op_values model_supply active $vectors] vref_active active
    lassign [op_values model_supply down $vectors] vref_down down
    dict create times $times vref $vref active [expr {abs($active)}] down [expr {abs($down)}]
}

# time from the ramp reaching 1.62 V until VREF stays within 1.6 mV of its last value
proc model::ramp_wake {times vref vdd} {
    expr {[meas::settle $times $vref [expr {10e-6 * 1.62 / $vdd}] 1.6e-3 VREF] * 1e6}
}

proc model::values {records} {
    fit::column $records vref
}

# error terms of the trim-yield estimate from the devices of the netlist and the
# operating points of the block runs
proc model::yield_terms {netlist params mirror offsets} {
    variable match_nfet
    variable match_nfet_lvt
    variable match_pfet
    variable match_pfet_lvt
    variable match_xhigh_po
    variable match_pnp_is

    set devices [dict create]
    foreach record [concat [dict get $mirror devices] [dict get $offsets devices]] {
        dict set devices [dict get $record name] [expr {[dict get $record gm] / [dict get $record id]}]
    }
    foreach name {xpa xpz xpo xpc xpt xdn xdt0 xu0_0 pair load ota_pair ota_load} {
        if {![dict exists $devices $name] || [dict get $devices $name] <= 0} {
            error "model: no gm/Id of $name"
        }
    }

    # op-amp: core input pair, amplifier load referred to the input
    lassign [gate_area $netlist aroref_core sky130_fd_pr__nfet_01v8_lvt d1 a] pair_a
    lassign [gate_area $netlist aroref_core sky130_fd_pr__nfet_01v8_lvt d2 b] pair_b
    lassign [gate_area $netlist aroref_amp sky130_fd_pr__pfet_01v8_lvt d1 d1] load_a
    lassign [gate_area $netlist aroref_amp sky130_fd_pr__pfet_01v8_lvt d2 d1] load_b
    set pair [expr {$match_nfet_lvt * sqrt(1.0 / $pair_a + 1.0 / $pair_b)}]
    set load [expr {$match_pfet_lvt * sqrt(1.0 / $load_a + 1.0 / $load_b)
                    * [dict get $devices load] / [dict get $devices pair]}]
    set amp_sigma [expr {hypot($pair, $load)}]

    lassign [gate_area $netlist aroref_ctat sky130_fd_pr__nfet_01v8_lvt da z] ota_a
    lassign [gate_area $netlist aroref_ctat sky130_fd_pr__nfet_01v8_lvt vgc a] ota_b
    lassign [gate_area $netlist aroref_ctat sky130_fd_pr__pfet_01v8_lvt da da] ota_load_a
    lassign [gate_area $netlist aroref_ctat sky130_fd_pr__pfet_01v8_lvt vgc da] ota_load_b
    set ota_sigma [expr {hypot($match_nfet_lvt * sqrt(1.0 / $ota_a + 1.0 / $ota_b),
        $match_pfet_lvt * sqrt(1.0 / $ota_load_a + 1.0 / $ota_load_b)
        * [dict get $devices ota_load] / [dict get $devices ota_pair])}]

    # PMOS sources: legs and output copies, current ratio from the threshold mismatch
    lassign [gate_area $netlist aroref_mirror sky130_fd_pr__pfet_01v8_lvt sa vgp] leg_a
    lassign [gate_area $netlist aroref_mirror sky130_fd_pr__pfet_01v8_lvt sb vgp] leg_b
    lassign [gate_area $netlist aroref_mirror sky130_fd_pr__pfet_01v8_lvt sz vgc] leg_z
    lassign [gate_area $netlist aroref_mirror sky130_fd_pr__pfet_01v8_lvt so vgpf] copy_p
    lassign [gate_area $netlist aroref_mirror sky130_fd_pr__pfet_01v8_lvt sc vgcf] copy_c
    set legs [expr {[dict get $devices xpa] * $match_pfet_lvt * sqrt(1.0 / $leg_a + 1.0 / $leg_b)}]
    set ptat_copy [expr {[dict get $devices xpo] * $match_pfet_lvt * sqrt(1.0 / $leg_a + 1.0 / $copy_p)}]
    set ctat_copy [expr {[dict get $devices xpc] * $match_pfet_lvt * sqrt(1.0 / $leg_z + 1.0 / $copy_c)}]

    # trim DAC: tap off the PTAT line, the nfet mirror, the VGT diode line, the units
    lassign [gate_area $netlist aroref_mirror sky130_fd_pr__pfet_01v8_lvt st vgpf] tap
    lassign [gate_area $netlist aroref_mirror sky130_fd_pr__nfet_01v8 dn dn] mirror_in
    lassign [gate_area $netlist aroref_mirror sky130_fd_pr__nfet_01v8 dmc dn] mirror_out
    lassign [gate_area $netlist aroref_mirror sky130_fd_pr__pfet_01v8 vgt vgt] diodes
    set line [expr {sqrt(
        ([dict get $devices xpt] * $match_pfet_lvt) ** 2 * (1.0 / $tap + 1.0 / $leg_a)
        + ([dict get $devices xdn] * $match_nfet) ** 2 * (1.0 / $mirror_in + 1.0 / $mirror_out)
        + ([dict get $devices xdt0] * $match_pfet) ** 2 / $diodes)}]
    set units {}
    foreach bit {0 1 2 3 4 5} {
        lassign [gate_area $netlist aroref_mirror sky130_fd_pr__pfet_01v8 nu$bit vgt] area
        lappend units [expr {[dict get $devices xu0_0] * $match_pfet / sqrt($area)}]
    }

    # resistor chains and pnp units
    lassign [segments $netlist aroref_core b e2] r1_count width length
    set segment [expr {$match_xhigh_po / sqrt($width * $length)}]
    lassign [segments $netlist aroref_core z vss] r2_count
    lassign [segments $netlist aroref_mirror vref vss] r3_count
    set q1 [pnp_units $netlist a]
    set q2 [pnp_units $netlist e2]
    set pnp [expr {$match_pnp_is * sqrt(1.0 / $q1 + 1.0 / $q2)}]
    set ln8 [expr {log(8.0)}]

    set terms [list \
        [yield::term amp_offset amp_offset add $amp_sigma constant] \
        [yield::term ctat_offset ctat_offset add $ota_sigma constant] \
        [yield::term leg_ratio ptat_gain add [expr {$legs / $ln8}] PTAT] \
        [yield::term pnp_saturation ptat_gain add [expr {$pnp / $ln8}] PTAT] \
        [yield::term ptat_copy ptat_copy scale $ptat_copy PTAT] \
        [yield::term ctat_copy ctat_copy scale $ctat_copy CTAT] \
        [yield::term r1 r1 scale [expr {$segment / sqrt($r1_count)}] PTAT] \
        [yield::term r2 r2 scale [expr {$segment / sqrt($r2_count)}] CTAT] \
        [yield::term r3 r3 scale [expr {$segment / sqrt($r3_count)}] VREF] \
        [yield::term trim_line {weight0 weight1 weight2 weight3 weight4 weight5} scale $line PTAT]]
    foreach bit {0 1 2 3 4 5} sigma $units {
        lappend terms [yield::term trim_bit$bit weight$bit scale $sigma PTAT]
    }
    return $terms
}

proc model::write_terms {path params terms vdd} {
    variable trim_temp
    set channel [open $path w]
    puts $channel "# term parameter kind sigma shape sensitivity_mv_per_sigma"
    foreach term $terms {
        puts $channel [format "%s %s %s %.4g %s %.4f" [dict get $term name] \
            [join [dict get $term params] ,] [dict get $term kind] [dict get $term sigma] \
            [dict get $term shape] [yield::sensitivity $params $term 32 $trim_temp $vdd]]
    }
    close $channel
}

proc model::main {} {
    global root
    variable temps
    variable trim_temp
    variable trim_vdd
    variable target
    variable trim_points
    variable parts
    variable seed
    variable tnom
    variable figures
    variable low_vdd

    set folder [spice::setting SIGNOFF_DIR]
    set netlist [spice::setting SIGNOFF_NETLIST]
    set vdd [spice::setting SIGNOFF_VDD]

    # block runs
    set core [core_run]
    set mirror [mirror_run $core $vdd]
    lassign [gate_area $netlist aroref_core sky130_fd_pr__nfet_01v8_lvt d1 a] area pair_devices
    set offsets [offset_run $core $mirror $vdd $pair_devices]
    set output [output_run $core $mirror $vdd]
    set fitted [fit_parameters $core $mirror $offsets $output $vdd]
    set params [dict get $fitted params]
    set temp [spice::setting SIGNOFF_TEMP]

    set simulated [segment_run segment 2.85 17]
    set restored_header [restored::header [spice::read_file [spice::setting SIGNOFF_HEADER]] $folder]
    set restored [segment_run segment_restored 2.85 17 $restored_header]
    set reference [dict get [fit::record $simulated temp 27] r]
    set coefficient [fit::resistor [fit::column $restored temp] [fit::column $restored r] $reference $tnom]

    set osdi [file join $folder aroref.osdi]
    if {[catch {exec openvaf [file join $root model aroref.va] -o $osdi} message]
            && ![file exists $osdi]} {
        error "model: openvaf failed: $message"
    }

    # trim search on the macro at the trim conditions, then the macro and the model over
    # temperature at the corner's supply
    set search [meas::search_code [list model::macro_code $trim_vdd] $target]
    set code [dict get $search code]

    # supply turn-on and currents at the corner's own temperature and supply
    set supply [supply_run $vdd $code]
    set params [dict merge $params [supply_parameters $supply $core $params $temp]]
    set params_rtc [dict merge $params $coefficient]
    set cases {}
    foreach temp $temps {
        lappend cases [list $temp $code]
    }
    set macro [values [macro_run macro $cases $vdd]]
    set modelled [values [model_run model $osdi $params $cases $vdd]]
    lassign [fit::largest_difference $macro $modelled] error

    # wake-up on the 10 us ramp, the macro's from its run at the corner's temperature
    set index [lsearch -exact $temps $temp]
    if {$index < 0} {
        error "model: the corner's temperature $temp C is not among $temps"
    }
    lassign [trace macro $index {v(vref)}] times vref
    set macro_wake [ramp_wake $times $vref $vdd]
    set model_supply [model_supply $osdi $params $vdd $code]
    set model_wake [ramp_wake [dict get $model_supply times] [dict get $model_supply vref] $vdd]
    set low [lindex [values [model_run low $osdi $params [list [list $temp $code]] $low_vdd]] 0]
    if {$low >= $low_vdd} {
        error "model: VREF is [format %.4f $low] V with the supply at $low_vdd V"
    }

    set sweep_cases {}
    for {set index 0} {$index < 64} {incr index} {
        lappend sweep_cases [list $trim_temp $index]
    }
    set sweep [values [model_run sweep $osdi $params $sweep_cases $trim_vdd]]

    set point_cases {}
    foreach point $trim_points {
        lappend point_cases [list $trim_temp $point]
    }
    set macro_points [values [macro_run points $point_cases $trim_vdd]]
    lassign [fit::largest_difference $macro_points [lmap point $trim_points {lindex $sweep $point}]] point_error

    set macro_rtc [values [macro_run macro_restored $cases $vdd $restored_header]]
    set modelled_rtc [values [model_run model_restored $osdi $params_rtc $cases $vdd]]
    lassign [fit::largest_difference $macro_rtc $modelled_rtc] error_rtc

    # the Tcl form of the equation must match the compiled model
    set check {}
    foreach index {0 32 63} {
        lappend check [yield::vref $params $index $trim_temp $trim_vdd]
    }
    lassign [fit::largest_difference $check [lmap index {0 32 63} {lindex $sweep $index}]] equation
    if {$equation > 1e-6} {
        error "model: the yield equation is [format %.3g $equation] V from the compiled model"
    }

    # yield
    set terms [yield_terms $netlist $params $mirror $offsets]
    write_terms [file join $folder yield_terms.txt] $params $terms $trim_vdd
    set estimate [yield::estimate $params $terms $parts $seed $target 1.6 50 $trim_temp $temps $vdd $trim_vdd]
    set estimate_rtc [yield::estimate $params_rtc $terms $parts $seed $target 1.6 50 $trim_temp $temps $vdd $trim_vdd]

    sweep::write [file join $folder trim_sweep.txt] [lmap item $sweep_cases {lindex $item 1}] $sweep
    sweep::write [file join $folder trim_points.txt] $trim_points $macro_points

    # figures
    puts "code = $code"
    lappend figures code $code
    figure error_mv [expr {$error * 1e3}]
    figure error_rtc_mv [expr {$error_rtc * 1e3}]
    figure trim_points_error_mv [expr {$point_error * 1e3}]
    dict for {name value} [sweep::figures $sweep] {
        figure $name $value [expr {$name eq "steps_positive" ? "%d" : "%.4f"}]
    }
    foreach {name key} {yield_trim_pct yield_trim_pct yield_box_pct yield_box_pct yield_pct yield_pct} {
        figure $name [dict get $estimate $key] %.2f
        figure ${name}_rtc [dict get $estimate_rtc $key] %.2f
    }
    figure untrimmed_sigma_mv [yield::rss $params $terms 32 $trim_temp $trim_vdd]
    figure macro_wake_ramp_us $macro_wake
    figure model_wake_ramp_us $model_wake
    figure macro_active_ua [expr {[dict get $supply active] * 1e6}]
    figure model_active_ua [expr {[dict get $model_supply active] * 1e6}]
    figure macro_pd_na [expr {[dict get $supply down] * 1e9}]
    figure model_pd_na [expr {[dict get $model_supply down] * 1e9}]
    figure model_vref_low_supply_v $low %.6f
    figure tau_us [expr {[dict get $params r3] * (10e-12 + [dict get $params cout]) * 1e6}]
    figure veb_residual_mv [dict get $fitted veb_residual_mv]
    dict for {name value} $params_rtc {
        figure param_$name $value %.6g
    }
    foreach temp $temps a $macro b $modelled c $macro_rtc d $modelled_rtc {
        set label [string map {- m} $temp]
        figure macro_${label}_v $a %.6f
        figure model_${label}_v $b %.6f
        figure macro_rtc_${label}_v $c %.6f
        figure model_rtc_${label}_v $d %.6f
    }

    set channel [open [file join $folder model_figures.txt] w]
    foreach {name value} $figures {
        puts $channel "$name = $value"
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
