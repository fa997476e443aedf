# ---------------------------------------------------------------------------
# fm_lo_bias.tcl  LO coupling capacitors and gate bias resistors
# ---------------------------------------------------------------------------

# ----------------------------------------------------------------- sizes
set cap_unit      16        ;# C_LO: W 32 by L 32 as four 16 by 16 units
set cap_units     4
set cap_pitch_x   21
set cap_pitch_y   20
set r2_w          0.69
set r2_l          41.1
set r2_segments   2
set r2_pitch      2.2
set r1_w          1.41      ;# R1a, R1b and each part of R_REF: one width and length
set r1_l          35.5
set r1_segments   2
set ref_parts     4         ;# R_REFa to R_REFd in series
set r1_pitch      3.0
set track_pitch   0.8

# ----------------------------------------------------------------- nets
set capacitors {{C1 lo_p g1} {C3 lo_p g3} {C2 lo_n g2} {C4 lo_n g4}}
# Gate tracks from the top, as offsets from g1; they match the quad's
# channel. Gates of one LO phase sit together and the phases apart.
set gate_tracks {g1 0 g3 -0.8 g2 -3.6 g4 -4.4}
set bias_tracks {hp hn vgate rref_a rref_b}

# Each resistor is listed with its two ends and its segments; both ends
# sit at the top because every count is even. R_REF lies between the two
# R1, so the three share one centroid.
set r2_group [list {R2a g1 hp} {R2b g2 hp} {R2c g3 hn} {R2d g4 hn}]
set r1_group [list {R1a hp vgate} [list R_REF rref_a rref_b [expr {$ref_parts * $r1_segments}]] {R1b hn vgate}]

# ----------------------------------------------------------------- painting
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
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

proc via4 {x y} {
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc resistor_cell {w l} {
    set name sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    return [magic::gencell_makecell $name w $w l $l guard 0]
}

# ----------------------------------------------------------------- cell
# Start from an empty cell, never from the last build on disk.
file delete -force fm_lo_bias.mag
load fm_lo_bias -silent
snap internal
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_unit l $cap_unit]
set r2_cell  [resistor_cell $r2_w [expr {double($r2_l) / $r2_segments}]]
set r1_cell  [resistor_cell $r1_w [expr {double($r1_l) / $r1_segments}]]
load fm_lo_bias

# unit capacitor outline, from the generator's drawing about its centre
set half_m3   [expr {$cap_unit / 2.0 + 0.93}]
set plate_x0  [expr {-$cap_unit / 2.0 - 0.535}]
set plate_x1  [expr {$cap_unit / 2.0 - 0.925}]
set plate_y   [expr {$cap_unit / 2.0 - 0.195}]
set strip_x0  [expr {$cap_unit / 2.0 + 0.43}]
set strip_x1  [expr {$cap_unit / 2.0 + 0.91}]
set strip_y   [expr {$cap_unit / 2.0 + 0.14}]
set plate_m3y [expr {$cap_unit / 2.0 + 0.2}]

set gate_y0   [expr {-$plate_m3y - 3.0}]
foreach {net offset} $gate_tracks {
    set track_y($net) [expr {$gate_y0 + $offset}]
}
set bias_y0   [expr {$track_y(g4) - 1.6}]
foreach net $bias_tracks {
    set track_y($net) [expr {$bias_y0 - [lsearch $bias_tracks $net] * $track_pitch}]
}
set res_top   [expr {$track_y(rref_b) - 2.4}]

# ----------------------------------------------------------------- capacitor columns
# One column a capacitor, its units stacked and strapped on metal 4.
set column 0
foreach entry $capacitors {
    lassign $entry name lo gate
    set x [expr {$column * $cap_pitch_x}]
    for {set unit 0} {$unit < $cap_units} {incr unit} {
        place $cap_cell $x [expr {$unit * $cap_pitch_y}]
    }
    set y_top [expr {($cap_units - 1) * $cap_pitch_y}]
    rect m4 [expr {$x + $plate_x0}] 0 [expr {$x + $plate_x1}] $y_top
    rect m4 [expr {$x + $strip_x0}] 0 [expr {$x + $strip_x1}] $y_top

    # bottom plate down to the gate track
    set drop_x [expr {$x - 2.0}]
    rect m3 [expr {$drop_x - 0.5}] [expr {$track_y($gate) - 0.19}] [expr {$drop_x + 0.5}] [expr {-$plate_m3y + 0.5}]
    via2 $drop_x $track_y($gate)
    set drop($gate) $drop_x

    # top plate up to its LO band, through the strap between two units
    # because a via 4 cannot sit over the generator's via 3
    set band_gap [expr {$lo eq "lo_p" ? $cap_units - 1.5 : $cap_units - 2.5}]
    set band_y($lo) [expr {$band_gap * $cap_pitch_y}]
    lappend band_vias($lo) [expr {$x + ($plate_x0 + $plate_x1) / 2.0}]
    lappend shields [list $x $lo]
    incr column
}
set cap_x1 [expr {($column - 1) * $cap_pitch_x + $half_m3}]

# ----------------------------------------------------------------- LO bands
set band_x0 [expr {-$half_m3 - 3.0}]
foreach lo {lo_p lo_n} {
    rect m5 $band_x0 [expr {$band_y($lo) - 1.5}] [expr {$cap_x1 - 2.0}] [expr {$band_y($lo) + 1.5}]
    foreach x $band_vias($lo) { via4 $x $band_y($lo) }
    pin $lo m5 [expr {$band_x0 + 0.8}] $band_y($lo)
}

# ----------------------------------------------------------------- bottom plate shields
# The bottom plate faces the gate, so a metal 2 plate under each column,
# tied to that column's LO input, turns the plate's capacitance to the
# substrate into coupling from the LO. It is fed from the band through a
# via stack in the gap to the left of the column; vias on one plane are
# staggered because Magic cannot stack them.
foreach entry $shields {
    lassign $entry x lo
    set y_top [expr {($cap_units - 1) * $cap_pitch_y + $plate_m3y}]
    rect m2 [expr {$x - $half_m3}] [expr {-$plate_m3y}] [expr {$x + $half_m3}] $y_top
    set gap_x [expr {$x - $half_m3 - ($cap_pitch_x - 2 * $half_m3) / 2.0}]
    set y     $band_y($lo)
    via4 $gap_x $y
    rect m4   [expr {$gap_x - 0.6}] [expr {$y - 1.8}] [expr {$gap_x + 0.6}] [expr {$y + 0.6}]
    rect via3 [expr {$gap_x - 0.16}] [expr {$y - 1.56}] [expr {$gap_x + 0.16}] [expr {$y - 1.24}]
    rect m3   [expr {$gap_x - 0.3}] [expr {$y - 2.7}] [expr {$gap_x + 0.3}] [expr {$y - 1.15}]
    via2 $gap_x [expr {$y - 2.4}]
    rect m2   [expr {$gap_x - 0.3}] [expr {$y - 2.8}] [expr {$x - $half_m3 + 0.5}] [expr {$y - 2.0}]
}

# ----------------------------------------------------------------- resistor columns
# A column list names each segment's resistor; the ends of the list are
# dummies. Segments of one resistor join alternately at the bottom and
# the top, and the outer two ends rise to their tracks.
proc resistor_group {cell group segments pitch x0 top w seg_l} {
    upvar track_y track_y ring_bottom ring_bottom
    set head_x   [expr {$w / 2.0 - 0.05}]
    set head_in  [expr {$seg_l / 2.0 - 0.055}]
    set head_out [expr {$seg_l / 2.0 + 2.05}]
    set y        [expr {$top - $head_out}]
    set top_hi   $top
    set bot_lo   [expr {$y - $head_out}]

    set columns [list dummy]
    foreach entry $group {
        set count [expr {[llength $entry] > 3 ? [lindex $entry 3] : $segments}]
        for {set s 0} {$s < $count} {incr s} { lappend columns [list $entry $s $count] }
    }
    lappend columns dummy

    set index 0
    foreach column $columns {
        set x [expr {$x0 + $index * $pitch}]
        place $cell $x $y
        if {$column eq "dummy"} {
            rect m1 [expr {$x - $head_x}] [expr {$ring_bottom + 0.1}] [expr {$x + $head_x}] $top_hi
        } else {
            lassign $column entry s count
            lassign $entry name end_a end_b
            if {$s % 2 == 1} {
                rect m1 [expr {$x - $pitch - $head_x}] $bot_lo [expr {$x + $head_x}] [expr {$bot_lo + 0.6}]
            } elseif {$s > 0} {
                rect m1 [expr {$x - $pitch - $head_x}] [expr {$top_hi - 0.6}] [expr {$x + $head_x}] $top_hi
            }
            set net ""
            if {$s == 0} { set net $end_a }
            if {$s == $count - 1} { set net $end_b }
            if {$net ne ""} {
                rect m1 [expr {$x - 0.13}] $top_hi [expr {$x + 0.13}] [expr {$track_y($net) + 0.18}]
                via1 $x $track_y($net)
                lappend ::taps($net) $x
            }
        }
        incr index
    }
    return [expr {$x0 + ($index - 1) * $pitch}]
}

set r2_x0       [expr {$drop(g1) + 1.0}]
set r2_seg      [expr {double($r2_l) / $r2_segments}]
set r1_seg      [expr {double($r1_l) / $r1_segments}]
set ring_bottom [expr {$res_top - max($r1_seg, $r2_seg) - 2 * 2.05 - 1.0}]
set r2_x1 [resistor_group $r2_cell $r2_group $r2_segments $r2_pitch $r2_x0 $res_top $r2_w $r2_seg]
set r1_x0 [expr {$r2_x1 + 2.6}]
set r1_x1 [resistor_group $r1_cell $r1_group $r1_segments $r1_pitch $r1_x0 $res_top $r1_w $r1_seg]

# ----------------------------------------------------------------- tracks
# Every gate track spans the same length, from the left of the first drop
# to the right edge, so the four gate wires load alike.
set gate_x0 [expr {$drop(g1) - 1.0}]
set gate_x1 [expr {$cap_x1 + 1.0}]
foreach {net offset} $gate_tracks {
    rect m2 $gate_x0 [expr {$track_y($net) - 0.2}] $gate_x1 [expr {$track_y($net) + 0.2}]
    pin $net m2 [expr {$gate_x1 - 0.2}] $track_y($net)
}
set bias_x0 [expr {$band_x0}]
foreach net $bias_tracks {
    rect m2 $bias_x0 [expr {$track_y($net) - 0.2}] [expr {$r1_x1 + 1.0}] [expr {$track_y($net) + 0.2}]
    pin $net m2 [expr {$bias_x0 + 0.2}] $track_y($net)
}

# ----------------------------------------------------------------- guard ring
set ring_x0 [expr {$r2_x0 - 2.0}]
set ring_x1 [expr {$r1_x1 + 2.0}]
set ring_top [expr {$res_top + 0.9}]
box ${ring_x0}um ${ring_bottom}um ${ring_x1}um ${ring_top}um
sky130::subconn_guard_draw
rect mcon [expr {$ring_x0 + 0.3}] [expr {$ring_bottom - 0.085}] [expr {$ring_x1 - 0.3}] [expr {$ring_bottom + 0.085}]
rect m1   [expr {$ring_x0 + 0.2}] [expr {$ring_bottom - 0.145}] [expr {$ring_x1 - 0.2}] [expr {$ring_bottom + 0.145}]
pin vss m1 [expr {$ring_x0 + 1.0}] $ring_bottom

# ----------------------------------------------------------------- checks
select top cell
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes]) at [lindex $boxes 0]"
    incr errors [llength $boxes]
}
puts "fm_lo_bias: DRC errors $errors"
writeall force fm_lo_bias {*}[cellname list children fm_lo_bias]
quit -noprompt
