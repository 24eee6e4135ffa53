# SIZES FROM THE SIZING FLOW
source build/sizing/pump_size.tcl
set unit_side 30.0                ;# the generator's largest unit, least spacing per pF
set unit_pf [expr {$unit_side * $unit_side * $mim_density_ff_um2 * 1e-3}]
set units [expr {round($stage_cap_pf / 2.0 / $unit_pf)}]
set fingers [expr {round($diode_width_um / 2.0 / 5.0)}]
set diodes [expr {$stages + 1}]

# Each diode is drawn as two rows of fingers in one guard ring, and each
# capacitor as three columns of units.
if {$fingers % 2 != 0 || $units % 3 != 0} {
    puts stderr "pump_array: $fingers fingers or $units MIM units do not fit the floorplan"
    exit 1
}
set row_fingers [expr {$fingers / 2}]
set cap_rows [expr {$units / 3}]

# HELPERS
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
}

proc generate {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device generated {*}$args
    select cell generated
    set def [instance list celldef generated]
    delete
    select clear
    return $def
}

# via1 with its metal pads, long side along dir
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {set wx 0.13; set wy 0.16} else {set wx 0.16; set wy 0.13}
    rect m1 [expr {$x - $wx}] [expr {$y - $wy}] [expr {$x + $wx}] [expr {$y + $wy}]
    rect m2 [expr {$x - $wx}] [expr {$y - $wy}] [expr {$x + $wx}] [expr {$y + $wy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 to m4 stack on a square of side 2 half
proc stack24 {x y half} {
    set inner [expr {$half - 0.2}]
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via2 [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
    rect via3 [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
}

# STAGE DIODE
# Diode-connected device with its two well switches in a p-well of its own.
# Anode (drains and gates) is metal1, cathode (sources) is metal2; the cell's
# terminals are the metal2 bars a (left) and k (right). The first diode's cell
# leaves the upper switch's gate off the anode and brings it up on metal2 to
# first_gate_y, where the floorplan joins it to the chain's second node.
set pitch 0.79
set half_span [expr {$row_fingers * $pitch / 2.0}]
set ring_x [expr {$half_span + 0.655}]
set ring_y 6.415
set switch_x [expr {$ring_x + 0.6 + 0.875}]
set a_x [expr {-$ring_x - 2.18}]
set k_x [expr {$switch_x + 1.7}]
# With an even finger count a row ends on an anode strip, which the middle
# gate line must reach.
set last_anode [expr {-$half_span + 2 * ($row_fingers / 2) * $pitch}]
set gate_x [expr {max($half_span - 0.165, $last_anode + 0.115)}]

set first_gate_y 8.4
foreach cell {stage_diode input_diode} {
    cellname create $cell
    load $cell
    if {$cell eq "stage_diode"} {
        set diode [generate sky130_fd_pr__nfet_01v8_lvt w 5 l 0.5 nf $row_fingers m 2 guard 1]
        set switch [generate sky130_fd_pr__nfet_01v8_lvt w 0.5 l 0.15 nf 1 guard 1 botc 0]
    }

    place $diode 0 0
    place $switch $switch_x 3.0
    place $switch $switch_x -3.0

    rect pwell [expr {-$ring_x - 0.4}] [expr {-$ring_y - 0.4}] [expr {$switch_x + 1.275}] [expr {$ring_y + 0.4}]

    # anode: every drain strip runs through the three gate lines
    foreach y {-5.82 0.0 5.82} {
        set h [expr {$y == 0.0 ? 0.385 : 0.115}]
        rect m1 [expr {$a_x - 0.16}] [expr {$y - $h}] $gate_x [expr {$y + $h}]
        via1 $a_x $y h
    }
    for {set j 0} {$j <= $row_fingers} {incr j 2} {
        set x [expr {-$half_span + $j * $pitch}]
        rect m1 [expr {$x - 0.115}] -5.935 [expr {$x + 0.115}] 5.935
    }
    rect m2 [expr {$a_x - 0.5}] -6.2 [expr {$a_x + 0.5}] 6.2

    # cathode: a metal2 strap over each row of sources
    for {set j 1} {$j <= $row_fingers} {incr j 2} {
        set x [expr {-$half_span + $j * $pitch}]
        via1 $x 3.045
        via1 $x -3.045
    }
    foreach y {3.045 -3.045} {
        rect m2 [expr {-$half_span + $pitch - 0.2}] [expr {$y - 0.5}] [expr {$k_x + 0.5}] [expr {$y + 0.5}]
    }
    rect m2 [expr {$k_x - 0.5}] -6.2 [expr {$k_x + 0.5}] 6.2

    # well switches: drains to the ring, upper gate on the anode, lower gate on the cathode
    foreach y {3.0 -3.0} {
        rect li [expr {$switch_x - 0.875}] [expr {$y - 0.24}] [expr {$switch_x - 0.135}] [expr {$y - 0.07}]
        rect li [expr {$ring_x - 0.12}] [expr {$y - 0.6}] [expr {$switch_x - 0.705}] [expr {$y - 0.43}]
    }
    rect m1 [expr {$switch_x - 0.145}] 3.255 [expr {$switch_x + 0.145}] 5.935
    if {$cell eq "stage_diode"} {
        rect m1 $gate_x 5.705 [expr {$switch_x + 0.145}] 5.935
    } else {
        via1 $switch_x 5.0
        rect m2 [expr {$switch_x - 0.15}] 4.84 [expr {$switch_x + 0.15}] [expr {$first_gate_y + 0.5}]
    }
    rect m1 [expr {$switch_x + 0.105}] 2.73 [expr {$k_x + 0.16}] 2.96
    via1 $k_x 2.845 h
    rect m1 [expr {$switch_x - 0.145}] -2.745 [expr {$switch_x + 0.145}] -1.4
    rect m1 [expr {$switch_x - 0.145}] -1.63 [expr {$k_x + 0.16}] -1.4
    via1 $k_x -1.515 h
    rect m1 [expr {$switch_x + 0.105}] -5.935 [expr {$switch_x + 0.335}] -2.905
    rect m1 $gate_x -5.935 [expr {$switch_x + 0.335}] -5.705
}

set island_left [expr {-$ring_x - 0.4}]
set island_right [expr {$switch_x + 1.275}]
set island_half [expr {$ring_y + 0.4}]

# STAGE CAPACITOR
# Each unit is a cap_mim_m3_2 stacked on a cap_mim_m3_1. The stage node is the
# shielded middle plate on metal4 (MIM1 top, MIM2 bottom), joined on a metal4
# bar along the lower edge, which faces the diodes. The phase is the metal3
# bottom plate and the metal5 top plate, joined on a metal3 to metal5 bar
# along the upper edge.
cellname create stage_cap
load stage_cap
set lower [generate sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side ccov +98]
set upper [generate sky130_fd_pr__cap_mim_m3_2 w $unit_side l $unit_side]

# The MIM2 unit is mirrored, so that its bottom-plate contact lies west of the
# plates and the MIM1 contact east, and moved 0.2 um west to keep the MIM1
# contact's metal4 1.34 um off the MIM2 plate (cap2m.11). ccov +98 pulls the
# MIM1 contact back from the east edge, so that it stays inside the MIM2
# plate (cap2m.8).
set upper_shift 0.2
set unit_pitch 35.35               ;# MIM2 contact 0.42 um from the next MIM1 contact on metal4
set row_pitch [expr {$unit_side + 1.6}]
set half [expr {$unit_side / 2.0}]
set cap_half_h [expr {$cap_rows * $row_pitch / 2.0}]
set columns [list -$unit_pitch 0.0 $unit_pitch]
set bottom_row [expr {-$cap_half_h + $row_pitch / 2.0}]
set top_row [expr {$cap_half_h - $row_pitch / 2.0}]

# plate centres sit 0.73 and 1.345 um west of the generated cells' origins
foreach x $columns {
    for {set row 0} {$row < $cap_rows} {incr row} {
        set y [expr {$bottom_row + $row * $row_pitch}]
        place $lower [expr {$x + 0.73}] $y
        place $upper [expr {$x - $upper_shift - 1.345}] $y h
    }
}

set west_edge [expr {-$unit_pitch - $half - 0.2}]
set east_edge [expr {$unit_pitch + $half + 1.66}]
set bar_top [expr {-$cap_half_h - 0.4}]
set bar_bottom [expr {$bar_top - 2.0}]
set phase_bottom [expr {$cap_half_h + 1.4}]
set phase_top [expr {$phase_bottom + 2.0}]

# stage node: middle plates, MIM2 contacts and the lower bar
# The MIM2 contact's metal4 reaches 3.09 um past its plate, and its metal5 pad
# lies 1.6 to 3.2 um past it. The pads of a column are joined, since they sit
# closer than the metal5 spacing.
foreach x $columns {
    set plate [expr {$x - $upper_shift}]
    rect m4 [expr {$plate - $half - 3.09}] $bar_top [expr {$plate + $half + 0.4}] [expr {$cap_half_h - 0.4}]
    rect m5 [expr {$plate - $half - 3.2}] [expr {$bottom_row - $half - 0.405}] \
        [expr {$plate - $half - 1.6}] [expr {$top_row + $half + 0.405}]
}
rect m4 [expr {-$unit_pitch - $upper_shift - $half - 3.09}] $bar_bottom \
    [expr {$unit_pitch - $upper_shift + $half + 0.4}] $bar_top

# phase: bottom plates, top plates and the upper bar
rect m3 $west_edge [expr {-$cap_half_h + 0.6}] $east_edge $phase_top
foreach x $columns {
    set plate [expr {$x - $upper_shift}]
    rect m5 [expr {$plate - $half + 2.0}] [expr {$bottom_row - $half + 1.0}] [expr {$plate + $half - 2.0}] $phase_top
}
set phase_west [expr {-$unit_pitch - $upper_shift - $half + 2.0}]
set phase_east [expr {$unit_pitch - $upper_shift + $half - 2.0}]
rect m4 $west_edge $phase_bottom $east_edge $phase_top
rect m5 $phase_west $phase_bottom $phase_east $phase_top
rect via3 [expr {$west_edge + 0.2}] [expr {$phase_bottom + 0.2}] [expr {$east_edge - 0.2}] [expr {$phase_top - 0.2}]
rect via4 [expr {$phase_west + 0.4}] [expr {$phase_bottom + 0.4}] [expr {$phase_east - 0.4}] [expr {$phase_top - 0.4}]

proc tag {name layer x y {half 0.5}} {
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    label $name center $layer
}

# FLOORPLAN
cellname create pump_array
load pump_array

set cap_pitch 106.2                ;# neighbouring capacitors 0.57 um apart on metal4
set diode_row 8.0
set cap_row [expr {-$bar_bottom + 21.4}]
set inner_track [expr {$cap_row + $phase_top + 1.0}]
set outer_track [expr {$inner_track + 7.0}]
set first_diode [expr {-$cap_pitch / 2.0 - 0.5}]
set last_diode [expr {$first_diode + $stages * $cap_pitch}]
set left_phase [expr {$first_diode + $a_x - 14.0}]
set right_phase [expr {$last_diode + $k_x + 11.0}]
set vin_x [expr {$left_phase - 5.5}]
set vout_x [expr {$right_phase + 10.0}]

# DIODE ROWS AND DEEP N-WELL
for {set i 0} {$i < $diodes} {incr i} {
    set x [expr {$first_diode + $i * $cap_pitch}]
    set cell [expr {$i == 0 ? "input_diode" : "stage_diode"}]
    place $cell $x $diode_row
    place $cell $x -$diode_row v
    tag wa\[$i\] li [expr {$x - $ring_x + 0.085}] $diode_row 0.05
    tag wb\[$i\] li [expr {$x - $ring_x + 0.085}] -$diode_row 0.05
}
set dnw_left [expr {$first_diode + $island_left - 4.0}]
set dnw_right [expr {$last_diode + $island_right + 4.0}]
set dnw_top [expr {$diode_row + $island_half + 4.0}]
rect nwell [expr {$dnw_left - 0.4}] [expr {-$dnw_top - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]
for {set i 0} {$i < $diodes} {incr i} {
    set x [expr {$first_diode + $i * $cap_pitch}]
    foreach y [list $diode_row -$diode_row] {
        box values [um [expr {$x + $island_left}]] [um [expr {$y - $island_half}]] \
            [um [expr {$x + $island_right}]] [um [expr {$y + $island_half}]]
        erase nwell
    }
}
rect dnwell $dnw_left -$dnw_top $dnw_right $dnw_top

# n-well ring, contacted along its whole length
set ring_left [expr {$dnw_left + 1.2}]
set ring_right [expr {$dnw_right - 1.2}]
set ring_top [expr {$dnw_top - 1.2}]
foreach {layer half} {nsd 0.335 li 0.165 m1 0.2} {
    rect $layer [expr {$ring_left - $half}] [expr {-$ring_top - $half}] [expr {$ring_left + $half}] [expr {$ring_top + $half}]
    rect $layer [expr {$ring_right - $half}] [expr {-$ring_top - $half}] [expr {$ring_right + $half}] [expr {$ring_top + $half}]
    rect $layer [expr {$ring_left - $half}] [expr {$ring_top - $half}] [expr {$ring_right + $half}] [expr {$ring_top + $half}]
    rect $layer [expr {$ring_left - $half}] [expr {-$ring_top - $half}] [expr {$ring_right + $half}] [expr {-$ring_top + $half}]
}
foreach layer {nsc mcon} {
    rect $layer [expr {$ring_left - 0.085}] [expr {-$ring_top + 0.3}] [expr {$ring_left + 0.085}] [expr {$ring_top - 0.3}]
    rect $layer [expr {$ring_right - 0.085}] [expr {-$ring_top + 0.3}] [expr {$ring_right + 0.085}] [expr {$ring_top - 0.3}]
    rect $layer [expr {$ring_left + 0.3}] [expr {$ring_top - 0.085}] [expr {$ring_right - 0.3}] [expr {$ring_top + 0.085}]
    rect $layer [expr {$ring_left + 0.3}] [expr {-$ring_top - 0.085}] [expr {$ring_right - 0.3}] [expr {-$ring_top + 0.085}]
}

# FIRST WELL SWITCHES
# The first diode's anode is vin, and vin stands less than an lvt threshold
# above na[1] at ss, 0 C, so the switch that ties the first p-well to na[1]
# takes its gate from na[2], which is high while na[1] is low (nb likewise).
# The run passes above the second diode's cell and drops onto the na[2] strap.
set drop_x [expr {$cap_pitch - 6.0}]
set run_y [expr {$diode_row + $first_gate_y}]
foreach side {1 -1} {
    set y [expr {$side * $run_y}]
    set node_y [expr {$side * $diode_row}]
    rect m2 [expr {$first_diode + $switch_x - 0.15}] [expr {$y - 0.5}] [expr {$drop_x + 0.5}] [expr {$y + 0.5}]
    rect m2 [expr {$drop_x - 0.5}] [expr {min($y, $node_y)}] [expr {$drop_x + 0.5}] [expr {max($y, $node_y)}]
}

# STAGE NODES
# Node i joins the cathode of diode i-1, the anode of diode i and the middle
# plate of capacitor i, which sits right above the gap between the two.
for {set i 0} {$i < $stages} {incr i} {
    set x [expr {$i * $cap_pitch}]
    foreach side {1 -1} {
        set y [expr {$side * $diode_row}]
        rect m2 [expr {$x - $cap_pitch / 2.0 - 1.0 + $k_x}] [expr {$y - 1.0}] \
            [expr {$x + $cap_pitch / 2.0 + $a_x}] [expr {$y + 1.0}]
        stack24 $x $y 1.0
        tag [expr {$side > 0 ? "na" : "nb"}]\[[expr {$i + 1}]\] m2 [expr {$x - 10.0}] $y
        set bar [expr {$side * ($cap_row + $bar_top)}]
        rect m4 [expr {$x - 1.5}] [expr {min($y, $bar)}] [expr {$x + 1.5}] [expr {max($y, $bar)}]
    }
}

# CAPACITOR ROWS
# Chain A (upper row) starts on phi1, chain B (lower row) on phi2. Each phase
# line is an outer metal3 track along one row and an inner metal2 track along
# the other, so both phases carry the same plates and wire.
for {set i 0} {$i < $stages} {incr i} {
    set x [expr {$i * $cap_pitch}]
    place stage_cap $x $cap_row
    place stage_cap $x -$cap_row v
    set base [expr {$cap_row + $phase_bottom}]
    if {$i % 2 == 0} {
        rect m3 [expr {$x - 3.0}] $base [expr {$x + 3.0}] [expr {$outer_track + 5.0}]
        rect m3 [expr {$x - 3.0}] [expr {-$outer_track - 5.0}] [expr {$x + 3.0}] -$base
    } else {
        rect m3 [expr {$x - 3.0}] $base [expr {$x + 3.0}] [expr {$inner_track + 5.0}]
        rect via2 [expr {$x - 2.5}] [expr {$inner_track + 0.5}] [expr {$x + 2.5}] [expr {$inner_track + 4.5}]
        rect m3 [expr {$x - 3.0}] [expr {-$inner_track - 5.0}] [expr {$x + 3.0}] -$base
        rect via2 [expr {$x - 2.5}] [expr {-$inner_track - 4.5}] [expr {$x + 2.5}] [expr {-$inner_track - 0.5}]
    }
}

# PHASE LINES
set track_left $left_phase
set track_right [expr {$right_phase + 5.0}]
rect m2 $track_left $inner_track $track_right [expr {$inner_track + 5.0}]
rect m3 $track_left $outer_track $track_right [expr {$outer_track + 5.0}]
rect m2 $track_left [expr {-$inner_track - 5.0}] $track_right -$inner_track
rect m3 $track_left [expr {-$outer_track - 5.0}] $track_right -$outer_track
rect m3 $left_phase [expr {-$inner_track - 5.0}] [expr {$left_phase + 5.0}] [expr {$outer_track + 5.0}]
rect via2 [expr {$left_phase + 0.5}] [expr {-$inner_track - 4.5}] [expr {$left_phase + 4.5}] [expr {-$inner_track - 0.5}]
rect m3 $right_phase [expr {-$outer_track - 5.0}] [expr {$right_phase + 5.0}] [expr {$inner_track + 5.0}]
rect via2 [expr {$right_phase + 0.5}] [expr {$inner_track + 0.5}] [expr {$right_phase + 4.5}] [expr {$inner_track + 4.5}]

# INPUT AND OUTPUT
set first_a [expr {$first_diode + $a_x}]
set last_k [expr {$last_diode + $k_x}]
rect m2 [expr {$first_a - 0.5}] [expr {-$diode_row - 6.2}] [expr {$first_a + 0.5}] [expr {$diode_row + 6.2}]
rect m2 $vin_x -1.0 $first_a 1.0
rect m2 [expr {$last_k - 0.5}] [expr {-$diode_row - 6.2}] [expr {$last_k + 0.5}] [expr {$diode_row + 6.2}]
rect m2 $last_k -3.0 [expr {$vout_x + 5.0}] 3.0
stack24 [expr {$vin_x + 2.5}] 0.0 2.5

# MOS CAPACITORS
# Long-channel devices in a strip below the lower phase tracks, beside the
# capacitors and never under a bottom plate. The gates join on a metal2 bar
# along the upper edge, and the sources, drains and guard ring on the vss bar
# through the middle.
proc mos_cap_wires {cx y fingers} {
    set edge [expr {$fingers * 10.145}]
    rect m1 [expr {$cx - $edge + 0.165}] [expr {$y + 10.16}] [expr {$cx + $edge - 0.165}] [expr {$y + 10.39}]
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$cx - $edge + 10.145 + $k * 20.29}]
        rect m1 [expr {$x - 0.5}] [expr {$y + 10.16}] [expr {$x + 0.5}] [expr {$y + 10.7}]
        rect via1 [expr {$x - 0.4}] [expr {$y + 10.2}] [expr {$x + 0.4}] [expr {$y + 10.64}]
    }
    for {set j 0} {$j <= $fingers} {incr j} {
        via1 [expr {$cx - $edge + $j * 20.29}] $y
    }
    via1 [expr {$cx - $edge - 0.57}] $y
    via1 [expr {$cx + $edge + 0.57}] $y
}

# vin decoupling
set decap [generate sky130_fd_pr__nfet_01v8_lvt w 20 l 20 nf 20 guard 1 viagl 100 viagr 100]
set decap_half 203.555
set decap_y [expr {-$outer_track - 5.0 - 14.0}]
set decap_left [expr {$vin_x + 6.0}]
set decap_pitch [expr {2.0 * $decap_half + 1.0}]
for {set n 0} {$n < 2} {incr n} {
    set cx [expr {$decap_left + $decap_half + $n * $decap_pitch}]
    place $decap $cx $decap_y
    mos_cap_wires $cx $decap_y 20
}
set decap_right [expr {$decap_left + 2.0 * $decap_pitch}]
rect m2 $vin_x [expr {$decap_y + 10.1}] $decap_right [expr {$decap_y + 11.6}]
rect m2 $vin_x [expr {$decap_y + 10.1}] [expr {$vin_x + 5.0}] [expr {$decap_y + 15.1}]
stack24 [expr {$vin_x + 2.5}] [expr {$decap_y + 12.6}] 2.5
rect m4 $vin_x [expr {$decap_y + 10.1}] [expr {$vin_x + 5.0}] 2.5

# well decoupling, in the same strip
set well_fingers 5
set well_cap [generate sky130_fd_pr__nfet_01v8_lvt w 20 l 20 nf $well_fingers guard 1 viagl 100 viagr 100]
set well_cap_half [expr {$well_fingers * 10.145 + 0.655}]
set well_cap_x [expr {$decap_right + $well_cap_half}]
place $well_cap $well_cap_x $decap_y
mos_cap_wires $well_cap_x $decap_y $well_fingers
set well_cap_right [expr {$well_cap_x + $well_cap_half}]
rect m2 $decap_left [expr {$decap_y - 1.0}] $well_cap_right [expr {$decap_y + 1.0}]

# WELL TIE
# The deep n-well is held at the output's level through a poly resistor,
# drawn across the strip beside the well decoupling. Its left end joins the
# well bar, its right end a metal2 run up to the output wiring. The ring
# reaches the well bar on a metal1 lead past the end of the capacitor rows.
set res_length 45.0
set tie_res [generate sky130_fd_pr__res_high_po_0p35 l $res_length guard 1]
set res_half [expr {$res_length / 2.0 + 2.91}]
set res_x [expr {$well_cap_right + 3.0 + $res_half}]
place $tie_res $res_x $decap_y 90
set well_bar [expr {$decap_y + 10.85}]
rect m2 [expr {$decap_right + 1.0}] [expr {$well_bar - 0.75}] [expr {$ring_right + 0.5}] [expr {$well_bar + 0.75}]
foreach side {-1 1} {
    set x [expr {$res_x + $side * ($res_length / 2.0 + 1.0)}]
    rect m1 [expr {$x - 1.05}] [expr {$decap_y - 0.13}] [expr {$x + 1.05}] [expr {$decap_y + 0.13}]
    via1 $x $decap_y h
    if {$side < 0} {
        rect m2 [expr {$x - 0.5}] [expr {$decap_y - 0.5}] [expr {$x + 0.5}] $well_bar
    } else {
        set vout_run [expr {$vout_x - 1.0}]
        rect m2 [expr {$x - 0.5}] [expr {$decap_y - 0.5}] [expr {$vout_run + 4.0}] [expr {$decap_y + 0.5}]
        rect m2 $vout_run [expr {$decap_y - 0.5}] [expr {$vout_run + 4.0}] -2.0
    }
}
rect m1 [expr {$ring_right - 0.2}] [expr {$well_bar - 0.3}] [expr {$ring_right + 0.2}] -$ring_top
via1 $ring_right $well_bar

# PORTS
proc pin {name layer x y} {
    tag $name $layer $x $y
    port make
}
pin vin m4 [expr {$vin_x + 2.5}] [expr {-$diode_row - 40.0}]
pin vss m2 [expr {$decap_right - 5.0}] $decap_y
pin phi1 m3 [expr {$track_left + 10.0}] [expr {$outer_track + 2.5}]
pin phi2 m3 [expr {$track_left + 10.0}] [expr {-$outer_track - 2.5}]
pin vout m2 [expr {$vout_x + 2.5}] 0.0
pin dnw m2 [expr {$ring_right - 5.0}] $well_bar

# The ring carries a dnw label of its own, so that LVS reports the port open
# when the deep n-well is not tied to the well bar.
pin dnw m1 [expr {$ring_left + 20.0}] $ring_top

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/pump_array.gds

# EXTRACTED NETLIST
# Flat, with the fingers of each device merged, so that the whole pump
# simulates in minutes rather than hours.
flatten pump_flat
load pump_flat
cd build/layout
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice -o pump_flat.spice

# WELL JUNCTIONS
# Magic gives each p-well a linear 0.125 fF/um2 to the deep n-well, about a
# third of the kit junction. That capacitor is set to the kit junction's value
# (typical corner) at the well's mean reverse bias in regulation. The kit
# diode itself cannot stay here, since this netlist must match the schematic.
proc junction {area perimeter reverse} {
    expr {0.3824 * $area / pow(1.0 + $reverse / 0.58758, 0.33982) +
          0.3743 * $perimeter / pow(1.0 + $reverse / 0.5348, 0.23357)}
}
set well_width [expr {$island_right - $island_left}]
set well_area [expr {$well_width * 2.0 * $island_half}]
set well_perimeter [expr {2.0 * ($well_width + 2.0 * $island_half)}]
# The wells bench puts the kit diode back from these.
set file [open pump_wells.txt w]
puts $file "well_area_um2 = $well_area"
puts $file "well_perimeter_um = $well_perimeter"
close $file

set file [open pump_flat.spice]
set lines [split [read $file] \n]
close $file
# Magic writes the devices in another order on every run, which moves the
# bang-bang loop's figures by tenths of a mV, so they are sorted and renamed.
set file [open pump_array.spice w]
set devices {}
foreach line $lines {
    regsub {^\.subckt pump_flat } $line {.subckt pump_array } line
    if {[regexp {^(C\S+) (\S+) (\S+) } $line -> name first second]} {
        foreach {well other} [list $first $second $second $first] {
            if {$other eq "dnw" && [regexp {^w[ab]\[(\d+)\]$} $well -> i]} {
                set reverse [expr {(1.25 - 0.55) * (1.0 - double($i) / $diodes)}]
                set line [format "%s %s %s %.2ff" $name $first $second [junction $well_area $well_perimeter $reverse]]
            }
        }
    }
    if {[string match +* $line]} {
        puts stderr "pump_array: continuation line in pump_flat.spice cannot be sorted"
        exit 1
    }
    if {[regexp {^([CX])\S* (.*)$} $line -> kind body]} {
        lappend devices "$kind $body"
        continue
    }
    if {[string match .ends* $line]} {
        set count(C) 0
        set count(X) 0
        foreach device [lsort $devices] {
            set kind [string index $device 0]
            puts $file "$kind$count($kind) [string range $device 2 end]"
            incr count($kind)
        }
    }
    puts $file $line
}
close $file
file delete pump_flat.spice pump_flat.ext
quit -noprompt
