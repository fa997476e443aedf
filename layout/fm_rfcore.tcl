# ---------------------------------------------------------------------------
# fm_rfcore.tcl  Drawn core: quad, gate bias and trim DAC
# ---------------------------------------------------------------------------

# ----------------------------------------------------------------- placement
set quad_gap      6.0       ;# gate tracks between the gate bias cell and the quad
set dac_gap       8.0
set riser_pitch   0.8
set bias_nets     {hp hn vgate rref_a rref_b vss}

# ----------------------------------------------------------------- painting
proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Port or probe: a patch of metal in this cell under the label.
proc pin {name layer x y {size 0.3}} {
    rect $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Label position in a leaf, in um of that leaf.
proc leaf_label {cell name} {
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) * 0.0025}] [expr {($y0 + $y1) * 0.0025}]]
}

proc bbox_um {cell} {
    load $cell
    select top cell
    return [lmap v [box values] {expr {$v * 0.005}}]
}

# ----------------------------------------------------------------- leaves
foreach cell {fm_quad fm_lo_bias fm_trim_dac} { load $cell }
foreach net {g1 g2 g3 g4} {
    set bias_gate($net) [leaf_label fm_lo_bias $net]
    set quad_gate($net) [leaf_label fm_quad $net]
}
foreach net $bias_nets { set bias_port($net) [leaf_label fm_lo_bias $net] }
foreach net {lo_p lo_n} { set lo_port($net) [leaf_label fm_lo_bias $net] }
foreach net {hp hn vgate rref_a rref_b vss ibias trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd} {
    set dac_port($net) [leaf_label fm_trim_dac $net]
}
foreach net {rf_p rf_n x_p x_n vss} { set quad_port($net) [leaf_label fm_quad $net] }
set bias_box [bbox_um fm_lo_bias]
set quad_box [bbox_um fm_quad]
set dac_box  [bbox_um fm_trim_dac]

# ----------------------------------------------------------------- cell
# Start from an empty cell, never from the last build on disk.
file delete -force fm_rfcore.mag
load fm_rfcore -silent
snap internal

set bias_x 0.0
set bias_y 0.0
place fm_lo_bias $bias_x $bias_y

# quad gate tracks in line with those of the gate bias cell
set gate_end  [expr {$bias_x + [lindex $bias_gate(g1) 0] + 0.2}]
set quad_x    [expr {$gate_end + $quad_gap - [lindex $quad_gate(g1) 0]}]
set quad_y    [expr {$bias_y + [lindex $bias_gate(g1) 1] - [lindex $quad_gate(g1) 1]}]
place fm_quad $quad_x $quad_y
foreach net {g1 g2 g3 g4} {
    if {abs($quad_y + [lindex $quad_gate($net) 1] - $bias_y - [lindex $bias_gate($net) 1]) > 0.001} {
        error "gate track $net of the quad is not in line with the gate bias cell"
    }
}

# trim DAC below both, its port tracks under the bias tracks
set bias_left [expr {$bias_x + [lindex $bias_port(hp) 0] - 0.2}]
set dac_x     [expr {$bias_left - [lindex $dac_box 0]}]
set lowest    [expr {min($bias_y + [lindex $bias_box 1], $quad_y + [lindex $quad_box 1])}]
set dac_y     [expr {$lowest - $dac_gap - [lindex $dac_box 3]}]
place fm_trim_dac $dac_x $dac_y

# ----------------------------------------------------------------- gate wires
# Four straight tracks of one length and one layer, crossing nothing, so
# g1 against g2 and g3 against g4 are matched pairs by construction.
set quad_start [expr {$quad_x + [lindex $quad_gate(g1) 0]}]
foreach net {g1 g2 g3 g4} {
    set y [expr {$bias_y + [lindex $bias_gate($net) 1]}]
    rect m2 [expr {$gate_end - 0.4}] [expr {$y - 0.2}] [expr {$quad_start + 0.4}] [expr {$y + 0.2}]
    box [expr {($gate_end + $quad_start) / 2.0}]um ${y}um [expr {($gate_end + $quad_start) / 2.0}]um ${y}um
    label $net c m2
}

# ----------------------------------------------------------------- half nodes and reference
# Metal 3 risers from the bias tracks of the gate bias cell down to the
# DAC's port tracks, one column a net.
set column 0
foreach net $bias_nets {
    set x [expr {$bias_left + 0.8 + $column * $riser_pitch}]
    if {$net eq "vss"} {
        set top_y [expr {$bias_y + [lindex $bias_port(vss) 1]}]
        set x     [expr {$bias_x + [lindex $bias_port(vss) 0]}]
        via1 $x $top_y
    } else {
        set top_y [expr {$bias_y + [lindex $bias_port($net) 1]}]
    }
    set low_y [expr {$dac_y + [lindex $dac_port($net) 1]}]
    if {$net eq "vss"} {
        rect m2 [expr {$dac_x + [lindex $dac_port(vss) 0]}] [expr {$low_y - 0.2}] [expr {$x + 0.3}] [expr {$low_y + 0.2}]
    }
    rect m3 [expr {$x - 0.2}] [expr {$low_y - 0.19}] [expr {$x + 0.2}] [expr {$top_y + 0.19}]
    via2 $x $top_y
    via2 $x $low_y
    if {$net in {hp hn rref_a rref_b}} {
        box ${x}um [expr {($top_y + $low_y) / 2.0}]um ${x}um [expr {($top_y + $low_y) / 2.0}]um
        label $net c m3
    }
    incr column
}

# quad substrate ring to the same ground
set ring_x [expr {$quad_x + [lindex $quad_port(vss) 0]}]
set ring_y [expr {$quad_y + [lindex $quad_port(vss) 1]}]
set low_y  [expr {$dac_y + [lindex $dac_port(vss) 1]}]
via1 $ring_x $ring_y
via2 $ring_x $ring_y
rect m3 [expr {$ring_x - 0.2}] [expr {$low_y - 0.19}] [expr {$ring_x + 0.2}] [expr {$ring_y + 0.19}]
via2 $ring_x $low_y
rect m2 [expr {$dac_x + [lindex $dac_port(vss) 0]}] [expr {$low_y - 0.2}] [expr {$ring_x + 0.3}] [expr {$low_y + 0.2}]

# ----------------------------------------------------------------- ports
foreach net {rf_p rf_n x_p x_n} {
    lassign $quad_port($net) x y
    pin $net m3 [expr {$quad_x + $x}] [expr {$quad_y + $y - 0.3}]
}
foreach net {lo_p lo_n} {
    lassign $lo_port($net) x y
    pin $net m5 [expr {$bias_x + $x}] [expr {$bias_y + $y}] 0.8
}
foreach net {vgate ibias trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd vss} {
    lassign $dac_port($net) x y
    pin $net m2 [expr {$dac_x + $x}] [expr {$dac_y + $y}] 0.15
}

# ----------------------------------------------------------------- checks
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "fm_rfcore: %.1f um by %.1f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes]) at [lindex $boxes 0]"
    incr errors [llength $boxes]
}
puts "fm_rfcore: DRC errors $errors"
save fm_rfcore
gds write fm_rfcore.gds
quit -noprompt
