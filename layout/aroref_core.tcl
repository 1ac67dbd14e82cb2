set output build/aroref_core.gds

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# lower-left corner of the cell at x y
proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
}

# via of size s centred on x y, with both metals grown by 0.1 um
proc via {cut lower upper x y {s 0.4}} {
    set h [expr {$s / 2.0}]
    set g [expr {$h + 0.1}]
    rect $lower [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    rect $upper [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via12 {x y {s 0.4}} {
    via via1 metal1 metal2 $x $y $s
}

proc via23 {x y {s 0.4}} {
    via via2 metal2 metal3 $x $y $s
}

# substrate tap ring 0.6 um wide around the inner box, on li and metal1
proc tap_ring {x1 y1 x2 y2} {
    set w 0.6
    set sides [list \
        [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1 h] \
        [list [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}] h] \
        [list [expr {$x1 - $w}] $y1 $x1 $y2 v] \
        [list $x2 $y1 [expr {$x2 + $w}] $y2 v]]
    foreach side $sides {
        lassign $side a b c d direction
        rect psd $a $b $c $d
        rect li $a $b $c $d
        rect metal1 $a $b $c $d

        # contacts stop short of the corners, where the strips cross
        if {$direction eq "h"} {
            set middle [expr {($b + $d) / 2.0}]
            set cut [list [expr {$a + 0.9}] [expr {$middle - 0.085}] [expr {$c - 0.9}] [expr {$middle + 0.085}]]
        } else {
            set middle [expr {($a + $c) / 2.0}]
            set cut [list [expr {$middle - 0.085}] [expr {$b + 0.3}] [expr {$middle + 0.085}] [expr {$d - 0.3}]]
        }
        rect psc {*}$cut
        rect mcon {*}$cut
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

units internal
snap internal
box values 0 0 0 0
load aroref_core

# device cells
set segments [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_2p85 \
    w 2.85 l 17 nx 24 guard 0]
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 10 l 8 nf 1 guard 0]
load aroref_core

# pnp array of 5 x 5 units at the kit pitch, each unit 6.7 um square
set pitch 6.44
set array_x 1.6
set array_y 28.6
set array_size [expr {4 * $pitch + 6.7}]
proc unit_centre {i j} {
    global array_x array_y pitch
    list [expr {$array_x + $i * $pitch + 3.35}] [expr {$array_y + $j * $pitch + 3.35}]
}

for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 5} {incr i} {
        set inner [expr {$i >= 1 && $i <= 3 && $j >= 1 && $j <= 3}]
        if {$i == 2 && $j == 2} {
            set name q1
        } elseif {$inner} {
            set name q2_${i}_${j}
        } else {
            set name qd_${i}_${j}
        }
        set x [expr {$array_x + $i * $pitch}]
        set y [expr {$array_y + $j * $pitch}]
        box values [um $x] [um $y] [um $x] [um $y]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name

        # base to collector on li, and a dummy's emitter with them
        if {$inner} {
            rect li [expr {$x + 3.0}] [expr {$y + 5.7}] [expr {$x + 3.7}] [expr {$y + 6.1}]
        } else {
            rect li [expr {$x + 3.0}] [expr {$y + 5.0}] [expr {$x + 3.7}] [expr {$y + 6.1}]
        }
    }
}

# tap ring, 0.6 um clear of the array so that the p+ implants keep their spacing
tap_ring [expr {$array_x - 0.6}] [expr {$array_y - 0.6}] \
    [expr {$array_x + $array_size + 0.6}] [expr {$array_y + $array_size + 0.6}]
for {set j 0} {$j < 5} {incr j} {
    set y [expr {[lindex [unit_centre 0 $j] 1] - 0.5}]
    rect li [expr {$array_x - 0.8}] $y [expr {$array_x + 0.4}] [expr {$y + 1.0}]
    rect li [expr {$array_x + $array_size - 0.4}] $y [expr {$array_x + $array_size + 0.8}] [expr {$y + 1.0}]
}

# E2 ring over the eight Q2 emitters
lassign [unit_centre 1 1] e2_left e2_bottom
lassign [unit_centre 3 3] e2_right e2_top
rect metal2 [expr {$e2_left - 0.6}] [expr {$e2_bottom - 0.6}] [expr {$e2_right + 0.6}] [expr {$e2_bottom + 0.6}]
rect metal2 [expr {$e2_left - 0.6}] [expr {$e2_top - 0.6}] [expr {$e2_right + 0.6}] [expr {$e2_top + 0.6}]
rect metal2 [expr {$e2_left - 0.6}] [expr {$e2_bottom - 0.6}] [expr {$e2_left + 0.6}] [expr {$e2_top + 0.6}]
rect metal2 [expr {$e2_right - 0.6}] [expr {$e2_bottom - 0.6}] [expr {$e2_right + 0.6}] [expr {$e2_top + 0.6}]
foreach {i j} {1 1 2 1 3 1 1 2 3 2 1 3 2 3 3 3} {
    via12 {*}[unit_centre $i $j] 1.0
}
box values [um [expr {$e2_left - 0.6}]] [um [expr {$e2_bottom - 0.6}]] [um [expr {$e2_left + 0.6}]] [um [expr {$e2_top + 0.6}]]
label E2 c metal2

# resistor row: dummy, R2 1 to 10, R1 at 11 and 12, R2 13 to 22, dummy
set row_x 1.7
set row_y 1.7
set row_pitch 3.33
set row_width [expr {24 * 2.85 + 23 * 0.48}]
place $segments segments $row_x $row_y
tap_ring [expr {$row_x - 0.6}] [expr {$row_y - 0.6}] \
    [expr {$row_x + $row_width + 0.6}] [expr {$row_y + 21.16 + 0.6}]
set row_centre [expr {$row_y + 10.58}]
set bottom_pad [list [expr {$row_centre - 10.52}] [expr {$row_centre - 8.475}]]
set top_pad [list [expr {$row_centre + 8.475}] [expr {$row_centre + 10.52}]]
proc segment_x {k} {
    global row_x row_pitch
    expr {$row_x + 1.425 + $k * $row_pitch}
}
proc strap {k end} {
    lassign $end y1 y2
    rect metal1 [segment_x $k] $y1 [segment_x [expr {$k + 1}]] $y2
}

foreach k {1 3 5 7 9 13 15 17 19 21} {
    strap $k $top_pad
}
foreach k {2 4 6 8 11 14 16 18 20 22} {
    strap $k $bottom_pad
}

# dummies and the VSS end of R2 to the ring
set ring_left [expr {$row_x - 1.2}]
set ring_right [expr {$row_x + $row_width + 1.2}]
foreach end [list $bottom_pad $top_pad] {
    lassign $end y1 y2
    rect metal1 $ring_left $y1 [segment_x 0] $y2
    rect metal1 [segment_x 23] $y1 $ring_right $y2
}

# R2 jumps over R1 on metal2, from the bottom of segment 10 to that of 13
set pad_middle [expr {[lindex $bottom_pad 0] + 1.02}]
via12 [segment_x 10] $pad_middle 0.8
via12 [segment_x 13] $pad_middle 0.8
rect metal2 [segment_x 10] [expr {$pad_middle - 0.3}] [segment_x 13] [expr {$pad_middle + 0.3}]

# input pair quad: dummy m1a m2a dummy over dummy m2b m1b dummy
set quad_x 40.2
set quad_width 38.58
set row1 48.78
set row2 36.3
proc device_x {k} {
    global quad_x
    expr {$quad_x + 4.29 + 10.0 * $k}
}
set names {{md_0 m1a m2a md_3} {md_4 m2b m1b md_7}}
foreach cy [list $row1 $row2] row $names {
    for {set k 0} {$k < 4} {incr k} {
        set cx [device_x $k]
        place $nfet [lindex $row $k] [expr {$cx - 4.29}] [expr {$cy - 5.44}]
    }
}
tap_ring [expr {$quad_x - 2.6}] [expr {$row2 - 8.2}] \
    [expr {$quad_x + $quad_width + 2.6}] [expr {$row1 + 8.2}]
set quad_left [expr {$quad_x - 3.2}]
set quad_right [expr {$quad_x + $quad_width + 3.2}]

# dummy gates, sources and drains shorted and tied to the ring
foreach cy [list $row1 $row2] {
    foreach k {0 3} {
        set cx [device_x $k]
        rect metal1 [expr {$cx - 4.26}] [expr {$cy + 4.9}] [expr {$cx + 4.26}] [expr {$cy + 5.39}]
        rect metal1 [expr {$cx - 4.26}] [expr {$cy - 5.39}] [expr {$cx + 4.26}] [expr {$cy - 4.9}]
    }
    rect metal1 [expr {$quad_x - 2.6}] [expr {$cy - 1.0}] [expr {[device_x 0] - 4.03}] [expr {$cy + 1.0}]
    rect metal1 [expr {[device_x 3] + 4.03}] [expr {$cy - 1.0}] [expr {$quad_x + $quad_width + 2.6}] [expr {$cy + 1.0}]
}

# source and drain tracks on metal2, joined across the rows on metal3
set a_x [expr {$quad_x - 1.5}]
set b_x [expr {$quad_x + $quad_width + 1.5}]
set top 63.0
set track_left [expr {[device_x 1] - 4.6}]
set track_right [expr {[device_x 2] + 4.6}]
set columns [dict create D1 [device_x 1] TAIL [expr {[device_x 1] + 5.0}] D2 [device_x 2]]
foreach cy [list $row1 $row2] drains {{D1 D2} {D2 D1}} {
    set levels [dict create D1 [expr {$cy + 2.5}] TAIL $cy D2 [expr {$cy - 2.5}]]
    dict for {net y} $levels {
        rect metal2 $track_left [expr {$y - 0.3}] $track_right [expr {$y + 0.3}]
        via23 [dict get $columns $net] $y
    }
    foreach k {1 2} drain $drains {
        set cx [device_x $k]
        via12 [expr {$cx - 4.145}] [dict get $levels TAIL]
        via12 [expr {$cx + 4.145}] [dict get $levels $drain]
    }
}
dict for {net x} $columns {
    set bottom [expr {$row2 + [dict get {D1 2.5 TAIL 0.0 D2 -2.5} $net]}]
    rect metal3 [expr {$x - 0.3}] [expr {$bottom - 0.3}] [expr {$x + 0.3}] $top
}

# gate tracks, A inside B on both sides of the quad
proc gate_stub {cx from to} {
    rect metal1 [expr {$cx - 0.3}] [expr {min($from, $to) - 0.3}] [expr {$cx + 0.3}] [expr {max($from, $to) + 0.3}]
    via12 $cx $to
}
set a_top [expr {$row1 + 6.2}]
set b_top [expr {$row1 + 7.2}]
set a_bottom [expr {$row2 - 6.2}]
set b_bottom [expr {$row2 - 7.2}]
gate_stub [device_x 1] [expr {$row1 + 5.28}] $a_top
gate_stub [device_x 2] [expr {$row1 + 5.28}] $b_top
gate_stub [device_x 1] [expr {$row2 - 5.28}] $b_bottom
gate_stub [device_x 2] [expr {$row2 - 5.28}] $a_bottom
rect metal2 [expr {$a_x - 0.3}] [expr {$a_top - 0.3}] [expr {[device_x 1] + 0.3}] [expr {$a_top + 0.3}]
rect metal2 [expr {$a_x - 0.3}] [expr {$a_bottom - 0.3}] [expr {[device_x 2] + 0.3}] [expr {$a_bottom + 0.3}]
rect metal2 [expr {[device_x 2] - 0.3}] [expr {$b_top - 0.3}] [expr {$b_x + 0.3}] [expr {$b_top + 0.3}]
set b_riser [segment_x 12]
rect metal2 [expr {$b_riser - 0.3}] [expr {$b_bottom - 0.3}] [expr {$b_x + 0.3}] [expr {$b_bottom + 0.3}]
rect metal2 [expr {$a_x - 0.3}] [expr {$a_bottom - 0.3}] [expr {$a_x + 0.3}] $top
rect metal2 [expr {$b_x - 0.3}] [expr {$b_bottom - 0.3}] [expr {$b_x + 0.3}] $top

# A from Q1 to the gate tracks on metal3
lassign [unit_centre 2 2] q1_x q1_y
via12 $q1_x $q1_y 1.0
via23 $q1_x $q1_y 0.8
rect metal3 $q1_x [expr {$q1_y - 0.5}] [expr {$a_x + 0.3}] [expr {$q1_y + 0.5}]
via23 $a_x $q1_y

# B from the top of segment 12 up to the lower B track
set top_middle [expr {[lindex $top_pad 0] + 1.02}]
via12 $b_riser $top_middle 0.8
rect metal2 [expr {$b_riser - 0.3}] $top_middle [expr {$b_riser + 0.3}] [expr {$b_bottom + 0.3}]

# E2 from the top of segment 11 to the corner of the E2 ring
set e2_riser [segment_x 11]
set channel 25.8
via12 $e2_riser $top_middle 0.8
rect metal2 [expr {$e2_riser - 0.3}] $top_middle [expr {$e2_riser + 0.3}] [expr {$channel + 0.3}]
rect metal2 [expr {$e2_right - 0.3}] [expr {$channel - 0.3}] [expr {$e2_riser + 0.3}] [expr {$channel + 0.3}]
rect metal2 [expr {$e2_right - 0.3}] [expr {$channel - 0.3}] [expr {$e2_right + 0.3}] $e2_bottom

# Z from the bottom of segment 1 to the lower edge
set z_x [segment_x 1]
via12 $z_x $pad_middle 0.8
rect metal2 [expr {$z_x - 0.3}] 0 [expr {$z_x + 0.3}] $pad_middle

# VSS links between the rings, and out to the left edge
set rows_top [expr {$row_y + 21.16 + 1.2}]
rect metal1 $ring_left $rows_top [expr {$ring_left + 1.5}] [expr {$array_y - 0.5}]
rect metal1 [expr {$quad_right - 1.5}] $rows_top $quad_right [expr {$row2 - 8.2}]
rect metal1 [expr {$array_x + $array_size + 1.1}] [expr {$row2 - 8.8}] $quad_left [expr {$row1 + 8.8}]
rect metal1 0 10.0 $ring_left 14.0

# ports in the order of the schematic
port_label A metal2 [expr {$a_x - 0.3}] [expr {$top - 0.4}] [expr {$a_x + 0.3}] $top 1
port_label B metal2 [expr {$b_x - 0.3}] [expr {$top - 0.4}] [expr {$b_x + 0.3}] $top 2
port_label Z metal2 [expr {$z_x - 0.3}] 0 [expr {$z_x + 0.3}] 0.4 3
set index 4
foreach net {D1 D2 TAIL} {
    set x [dict get $columns $net]
    port_label $net metal3 [expr {$x - 0.3}] [expr {$top - 0.4}] [expr {$x + 0.3}] $top $index
    incr index
}
port_label VSS metal1 0 10.0 0.4 14.0 7

select top cell
units microns
puts [format "aroref_core: %.2f x %.2f um" [box width] [box height]]
gds write $output
quit -noprompt
