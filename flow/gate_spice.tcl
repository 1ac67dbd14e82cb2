namespace eval gate {}

# pin order of every .subckt in a cell library, continuation lines included
proc gate::cell_pins {library} {
    set cells [dict create]
    set text [regsub -all {\n\+} $library " "]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            set pins {}
            foreach word $rest {
                if {[string first = $word] < 0} {
                    lappend pins $word
                }
            }
            dict set cells $name $pins
        }
    }
    if {[dict size $cells] == 0} {
        error "no .subckt in the cell library"
    }
    return $cells
}

# a Verilog identifier as a SPICE node or instance name
proc gate::spice_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    if {$name eq "" || ![regexp {^[A-Za-z_][A-Za-z0-9_$\[\]]*$} $name]} {
        error "cannot name \"$name\" in SPICE"
    }
    return [string map {[ _ ] "" $ _} $name]
}

# a net's SPICE name, which no other net of the module may take
proc gate::net_name {name} {
    variable nets
    set name [string trim $name]
    set node [spice_name $name]
    if {[dict exists $nets $node] && [dict get $nets $node] ne $name} {
        error "nets [dict get $nets $node] and $name both become $node"
    }
    dict set nets $node $name
    return $node
}

# the single structural module of a gate-level netlist
proc gate::read_verilog {text} {
    variable nets [dict create]

    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text

    set modules [regexp -all -inline {module\s+([A-Za-z_][A-Za-z0-9_]*)\s*\(} $text]
    if {[llength $modules] != 2} {
        error "expected one module, found [expr {[llength $modules] / 2}]"
    }
    set name [lindex $modules 1]
    if {![regexp {module\s+[A-Za-z0-9_]+\s*\(([^;]*)\)\s*;(.*)endmodule} $text -> header body]} {
        error "module $name has no header or no endmodule"
    }

    set ports {}
    foreach port [split $header ,] {
        lappend ports [net_name $port]
    }

    set directions [dict create]
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(input|output|inout) (.*)$} $statement -> direction names]} {
            if {[string match {\[*} $names]} {
                error "bus port in \"$statement\""
            }
            foreach port [split $names ,] {
                dict set directions [net_name $port] $direction
            }
        } elseif {[regexp {^wire } $statement]} {
            continue
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*) (\\\S+ |[A-Za-z_][A-Za-z0-9_$]*) ?\((.*)\)$} \
                $statement -> cell instance connections]} {
            set pins [dict create]
            set rest [string trim $connections]
            while {$rest ne ""} {
                if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*) ?\(([^()]*)\) ?,? ?(.*)$} $rest -> pin net rest]} {
                    error "cannot read the connections of $instance: \"$connections\""
                }
                if {[dict exists $pins $pin]} {
                    error "pin $pin of $instance connected twice"
                }
                set net [string trim $net]
                dict set pins $pin [expr {$net eq "" ? "" : [net_name $net]}]
            }
            lappend instances [list $cell [spice_name $instance] $pins]
        } else {
            error "cannot read \"$statement\""
        }
    }

    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "port $port has no direction"
        }
    }
    if {[llength $instances] == 0} {
        error "module $name holds no cell"
    }
    return [dict create name $name ports $ports instances $instances]
}

# subcircuit of a gate-level netlist on the cell library's transistor-level cells;
# renames maps netlist nets to ports (VDD VDDL), order is the port list wanted
proc gate::to_spice {verilog library order {renames {}}} {
    set module [read_verilog $verilog]
    set cells [cell_pins $library]

    set ports {}
    foreach port [dict get $module ports] {
        lappend ports [expr {[dict exists $renames $port] ? [dict get $renames $port] : $port}]
    }
    if {[lsort $ports] ne [lsort $order] || [llength [lsort -unique $order]] != [llength $order]} {
        error "ports \"$order\" differ from the netlist's \"$ports\""
    }

    set lines {}
    set open 0
    foreach instance [dict get $module instances] {
        lassign $instance cell name pins
        if {![dict exists $cells $cell]} {
            error "no cell $cell in the library, used by $name"
        }
        set cell_pins [dict get $cells $cell]
        dict for {pin net} $pins {
            if {$pin ni $cell_pins} {
                error "cell $cell has no pin $pin, used by $name"
            }
        }
        set nodes {}
        foreach pin $cell_pins {
            set net [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : ""}]
            if {$net eq ""} {
                set net open_[incr open]
            } elseif {[dict exists $renames $net]} {
                set net [dict get $renames $net]
            }
            lappend nodes $net
        }
        lappend lines "X$name [join $nodes] $cell"
    }

    set name [dict get $module name]
    return [join [list ".subckt $name [join $order]" {*}$lines ".ends $name"] "\n"]\n
}
