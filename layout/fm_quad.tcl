# ---------------------------------------------------------------------------
# fm_quad.tcl  Common-centroid switch quad and bias sinks
# ---------------------------------------------------------------------------

# ----------------------------------------------------------------- sizes
set finger_w     5.0      ;# M1 to M4: W 100 / nf 20
set gate_l       0.15
set pairs        10       ;# finger pairs a switch
set pair_pitch   1.6
set row_y        5.5      ;# row centre to channel centre
set rb_w         1.41
set rb_l         42.2
set rb_segments  2        ;# even, so both ends of RB sit at the top
set rb_pitch     3.0

# Row A from left to right; row B is its mirror through the centre, so
# every switch has its centroid in the middle of the array.
set pattern {1 3 2 4 4 2 3 1 1 3 2 4 4 2 3 1 1 3 2 4}

# ----------------------------------------------------------------- nets
array set rf_net {1 rf_p 2 rf_n 3 rf_n 4 rf_p}
array set x_net  {1 x_p  2 x_p  3 x_n  4 x_n}
# Gates of one LO phase side by side and the two phases apart, because
# coupling between opposite phases loads a gate twice over.
array set gate_y {1 2.2  3 1.4  2 -1.4 4 -2.2}
array set sd_y   {x_p -1.875 x_n -0.625 rf_p 0.625 rf_n 1.875}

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

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Rectangle given in a device's own frame, turned by 0 or 180 degrees.
proc local_rect {layer x y orient lx0 ly0 lx1 ly1} {
    if {$orient == 180} {
        lassign [list [expr {-$lx1}] [expr {-$ly1}] [expr {-$lx0}] [expr {-$ly0}]] lx0 ly0 lx1 ly1
    }
    rect $layer [expr {$x + $lx0}] [expr {$y + $ly0}] [expr {$x + $lx1}] [expr {$y + $ly1}]
}

# ----------------------------------------------------------------- finger pair
# The generator contacts the two fingers at opposite ends, so a poly strap
# joins them at the end that faces the gate channel. The far pad is left
# alone and grown to the minimum metal area.
proc finger_pair {cell x y orient} {
    place $cell $x $y $orient
    local_rect poly $x $y $orient -0.405 -2.94 0.405 -2.63
    local_rect m1   $x $y $orient  0.095  2.66 0.385 3.0
}

# ----------------------------------------------------------------- cell
# Start from an empty cell, never from the last build on disk.
file delete -force fm_quad.mag
load fm_quad -silent
snap internal
set pair_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $finger_w l $gate_l nf 2 guard 0]
load fm_quad

set half_w   [expr {$finger_w / 2.0}]
set count    [llength $pattern]
set x_first  [expr {-$pair_pitch}]
set x_last   [expr {$count * $pair_pitch}]
set ring_y   [expr {$row_y + $half_w + 1.3}]
set ring_x0  [expr {$x_first - 1.2}]
set ring_x1  [expr {$x_last + 1.2}]
set bar_rfp  [expr {$ring_x0 - 0.8}]
set bar_rfn  [expr {$ring_x0 - 2.4}]
set bar_xp   [expr {$ring_x1 + 0.8}]
set bar_xn   [expr {$ring_x1 + 2.4}]

# ----------------------------------------------------------------- switch rows
foreach row {A B} sign {1 -1} orient {0 180} {
    set y [expr {$sign * $row_y}]
    set order $pattern
    if {$row eq "B"} { set order [lreverse $pattern] }
    for {set k 0} {$k < $count} {incr k} {
        set device [lindex $order $k]
        set x [expr {$k * $pair_pitch}]
        finger_pair $pair_cell $x $y $orient

        set rf_y [expr {$y + $sign * $sd_y($rf_net($device))}]
        set xn_y [expr {$y + $sign * $sd_y($x_net($device))}]
        via1 [expr {$x - 0.48}] $rf_y
        via1 [expr {$x + 0.48}] $rf_y
        via1 $x $xn_y

        # gate stub from the pad to the switch's own gate track
        set stub_x [expr {$x - $sign * 0.24}]
        set pad_y  [expr {$y - $sign * ($half_w + 0.16)}]
        set track  $gate_y($device)
        if {$sign > 0} {
            rect m1 [expr {$stub_x - 0.13}] [expr {$track - 0.18}] [expr {$stub_x + 0.13}] $pad_y
        } else {
            rect m1 [expr {$stub_x - 0.13}] $pad_y [expr {$stub_x + 0.13}] [expr {$track + 0.18}]
        }
        via1 $stub_x $track
    }

    # dummies, every terminal to the ring
    foreach x [list $x_first $x_last] {
        finger_pair $pair_cell $x $y $orient
        local_rect m1 $x $y $orient -0.595 $half_w 0.595 [expr {$half_w + 1.45}]
        local_rect m1 $x $y $orient -0.385 -3.0 -0.095 -2.66
    }

    # source and drain tracks
    foreach net {x_p x_n} {
        set ty [expr {$y + $sign * $sd_y($net)}]
        set bar [expr {$net eq "x_p" ? $bar_xp : $bar_xn}]
        rect m2 -0.9 [expr {$ty - 0.4}] [expr {$bar + 0.5}] [expr {$ty + 0.4}]
        via2 $bar $ty
    }
    foreach net {rf_p rf_n} {
        set ty [expr {$y + $sign * $sd_y($net)}]
        set bar [expr {$net eq "rf_p" ? $bar_rfp : $bar_rfn}]
        rect m2 [expr {$bar - 0.5}] [expr {$ty - 0.4}] [expr {$x_last - $pair_pitch + 0.9}] [expr {$ty + 0.4}]
        via2 $bar $ty
    }
}

# ----------------------------------------------------------------- gate tracks
set track_x0 [expr {$bar_rfn - 1.5}]
set track_x1 [expr {$x_last - $pair_pitch + 0.5}]
foreach device {1 2 3 4} {
    set ty $gate_y($device)
    rect m2 $track_x0 [expr {$ty - 0.2}] $track_x1 [expr {$ty + 0.2}]
    box ${track_x0}um ${ty}um ${track_x0}um ${ty}um
    label g$device w m2
}

# ----------------------------------------------------------------- guard ring
box ${ring_x0}um -${ring_y}um ${ring_x1}um ${ring_y}um
sky130::subconn_guard_draw
foreach y [list $ring_y -$ring_y] {
    rect mcon [expr {$ring_x0 + 0.3}] [expr {$y - 0.085}] [expr {$ring_x1 - 0.3}] [expr {$y + 0.085}]
    rect m1   [expr {$ring_x0 + 0.2}] [expr {$y - 0.145}] [expr {$ring_x1 - 0.2}] [expr {$y + 0.145}]
}
box [expr {$ring_x0 + 1.0}]um ${ring_y}um [expr {$ring_x0 + 1.0}]um ${ring_y}um
label vss n m1

# ----------------------------------------------------------------- bias sinks
# RB_p and RB_n side by side in segments, a dummy at each end.
set seg_l      [expr {double($rb_l) / $rb_segments}]
set res_cell   [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rb_w]] \
    w $rb_w l $seg_l guard 0]
load fm_quad
set head_x     [expr {$rb_w / 2.0 - 0.05}]
set head_in    [expr {$seg_l / 2.0 - 0.055}]
set head_out   [expr {$seg_l / 2.0 + 2.05}]
set res_top    [expr {-$ring_y - 3.2}]
set res_y      [expr {$res_top - $head_out}]
set res_x0     [expr {$ring_x0 + 1.0}]
set rfp_strap  [expr {-$ring_y - 1.2}]
set rfn_strap  [expr {-$ring_y - 2.2}]

set columns [list dummy]
for {set i 0} {$i < $rb_segments} {incr i} { lappend columns rf_p }
for {set i 0} {$i < $rb_segments} {incr i} { lappend columns rf_n }
lappend columns dummy

set index 0
array set seen {rf_p 0 rf_n 0}
foreach column $columns {
    set x [expr {$res_x0 + $index * $rb_pitch}]
    place $res_cell $x $res_y
    set top_lo [expr {$res_y + $head_in}]
    set top_hi [expr {$res_y + $head_out}]
    set bot_lo [expr {$res_y - $head_out}]
    set bot_hi [expr {$res_y - $head_in}]
    if {$column eq "dummy"} {
        rect m1 [expr {$x - $head_x}] $bot_lo [expr {$x + $head_x}] $top_hi
        rect m1 [expr {$x - 0.15}] $top_hi [expr {$x + 0.15}] -$ring_y
    } else {
        set segment $seen($column)
        if {$segment == 0} {
            # first segment: vss end
            rect m1 [expr {$x - 0.15}] $top_hi [expr {$x + 0.15}] -$ring_y
        } elseif {$segment % 2 == 1} {
            rect m1 [expr {$x - $rb_pitch - $head_x}] $bot_lo [expr {$x + $head_x}] [expr {$bot_lo + 0.6}]
        } else {
            rect m1 [expr {$x - $rb_pitch - $head_x}] [expr {$top_hi - 0.6}] [expr {$x + $head_x}] $top_hi
        }
        if {$segment == $rb_segments - 1} {
            set strap [expr {$column eq "rf_p" ? $rfp_strap : $rfn_strap}]
            set bar   [expr {$column eq "rf_p" ? $bar_rfp : $bar_rfn}]
            rect m1 [expr {$x - 0.13}] $top_hi [expr {$x + 0.13}] [expr {$strap + 0.18}]
            via1 $x $strap
            rect m2 [expr {$bar - 0.5}] [expr {$strap - 0.3}] [expr {$x + 0.3}] [expr {$strap + 0.3}]
            via2 $bar $strap
        }
        incr seen($column)
    }
    incr index
}

# ----------------------------------------------------------------- bars
set bar_bottom(rf_p) [expr {$rfp_strap - 0.5}]
set bar_bottom(rf_n) [expr {$rfn_strap - 0.5}]
set bar_top          [expr {$row_y + $sd_y(rf_n) + 0.5}]
foreach net {rf_p rf_n} bar [list $bar_rfp $bar_rfn] {
    rect m3 [expr {$bar - 0.5}] $bar_bottom($net) [expr {$bar + 0.5}] $bar_top
    box ${bar}um ${bar_top}um ${bar}um ${bar_top}um
    label $net n m3
}
set bar_top [expr {$row_y - $sd_y(x_p) + 0.5}]
foreach net {x_p x_n} bar [list $bar_xp $bar_xn] {
    rect m3 [expr {$bar - 0.5}] -$bar_top [expr {$bar + 0.5}] $bar_top
    box ${bar}um ${bar_top}um ${bar}um ${bar_top}um
    label $net n m3
}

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
puts "fm_quad: DRC errors $errors"
writeall force fm_quad {*}[cellname list children fm_quad]
quit -noprompt
