package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow gate_spice.tcl]

proc slurp {path} {
    set file [open [file join $::root $path]]
    set text [read $file]
    close $file
    return $text
}

set cells [slurp tests/fixtures/logic/cells.spice]
set order {clock data reset_n out VDDL VSS}

test spice-small {pins follow each cell's .subckt line, VDD becomes VDDL, open pins get nodes of their own} -body {
    gate::to_spice [slurp tests/cases/logic/small.v] $cells $order {VDD VDDL}
} -result [join {
    {.subckt pair clock data reset_n out VDDL VSS}
    {XTAP_0 VSS VDDL sky130_fd_sc_hd__tapvpwrvgnd_1}
    {XFILLER_0_4 VSS VSS VDDL VDDL sky130_fd_sc_hd__decap_3}
    {X_1_ data reset_n VSS VSS VDDL VDDL gated sky130_fd_sc_hd__and2_1}
    {Xstage_0__DFF_PN0_ clock gated reset_n VSS VSS VDDL VDDL stage_0 sky130_fd_sc_hd__dfrtp_1}
    {Xstage_1__DFF_PN0_ clock stage_0 reset_n VSS VSS VDDL VDDL out sky130_fd_sc_hd__dfrtp_1}
    {Xtie VSS VSS VDDL VDDL open_1 open_2 sky130_fd_sc_hd__conb_1}
    {.ends pair}
    {}
} "\n"]

test spice-port-order {the port order asked for is kept} -body {
    lindex [split [gate::to_spice [slurp tests/cases/logic/small.v] $cells \
        {VSS VDDL out reset_n data clock} {VDD VDDL}] "\n"] 0
} -result {.subckt pair VSS VDDL out reset_n data clock}

test spice-missing-cell {a cell that the library lacks fails} -body {
    gate::to_spice [slurp tests/cases/logic/missing_cell.v] $cells $order {VDD VDDL}
} -returnCodes error -result {no cell sky130_fd_sc_hd__and2_4 in the library, used by _1_}

test spice-garbled {a connection with no closing parenthesis fails} -body {
    gate::to_spice [slurp tests/cases/logic/garbled.v] $cells $order {VDD VDDL}
} -returnCodes error -match glob -result {cannot read the connections of _1_*}

test spice-collision {two nets that would share a SPICE node fail} -body {
    gate::to_spice [slurp tests/cases/logic/net_collision.v] $cells $order {VDD VDDL}
} -returnCodes error -match glob -result {nets * both become stage_0}

test spice-unknown-pin {a pin that the cell does not have fails} -body {
    gate::to_spice [string map {.B(reset_n) .C(reset_n)} [slurp tests/cases/logic/small.v]] $cells $order {VDD VDDL}
} -returnCodes error -result {cell sky130_fd_sc_hd__and2_1 has no pin C, used by _1_}

test spice-ports-differ {a supply left unrenamed makes the ports differ} -body {
    gate::to_spice [slurp tests/cases/logic/small.v] $cells $order
} -returnCodes error -match glob -result {ports * differ from the netlist's *}

test spice-stray-statement {a statement that is no declaration or cell fails} -body {
    gate::to_spice [string map {"wire gated;" "assign gated = data;"} [slurp tests/cases/logic/small.v]] $cells $order {VDD VDDL}
} -returnCodes error -result {cannot read "assign gated = data"}

test spice-empty {an empty netlist fails} -body {
    gate::to_spice "" $cells $order {VDD VDDL}
} -returnCodes error -result {expected one module, found 0}

test spice-no-library {an empty cell library fails} -body {
    gate::to_spice [slurp tests/cases/logic/small.v] "" $order {VDD VDDL}
} -returnCodes error -result {no .subckt in the cell library}

cleanupTests
