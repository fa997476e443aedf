# ---------------------------------------------------------------------------
# fm_trim_dac.tcl  Trim DAC: reference, switches and unit sink array
# ---------------------------------------------------------------------------

# ----------------------------------------------------------------- unit array
set unit_w        1
set unit_l        20
set unit_pitch    2.4
set reference_units 19      ;# MR1 to MR19, the mirror's input
set hold_units      4       ;# MD1 to MD4, the power-down hold
set bit_units     {bit5 32 bit4 16 bit3 8 bit2 4 bit1 2 bit0 1}

# ----------------------------------------------------------------- reference and switches
# name type W L drain gate source, listed left to right; pfets share one
# n-well and every body is its rail. The replica switch MREP (W 20, nf 4)
# is drawn as four single fingers.
set pmos_row {
    {MLA   pfet_01v8_lvt 8  2    amp_d   amp_d     vdd}
    {MLB   pfet_01v8_lvt 8  2    amp_out amp_d     vdd}
    {MP1a  pfet_01v8_lvt 16 4    rref_a  amp_out   vdd}
    {MP1b  pfet_01v8_lvt 16 4    rref_a  amp_out   vdd}
    {MP1c  pfet_01v8_lvt 16 4    rref_a  amp_out   vdd}
    {MP1d  pfet_01v8_lvt 16 4    rref_a  amp_out   vdd}
    {MP2   pfet_01v8_lvt 16 4    nbias   amp_out   vdd}
    {MPU   pfet_01v8     1  0.5  amp_out enable    vdd}
    {MIP   pfet_01v8     1  0.15 sign_n  trim_sign vdd}
    {MEP   pfet_01v8     1  0.15 enable_n enable   vdd}
    {MGP1  pfet_01v8     1  0.15 nor_p   enable_n  vdd}
    {MGP2  pfet_01v8     1  0.15 gate_p  trim_sign nor_p}
    {MGN1  pfet_01v8     1  0.15 nor_n   enable_n  vdd}
    {MGN2  pfet_01v8     1  0.15 gate_n  sign_n    nor_n}
}
set nmos_row {
    {MT    nfet_01v8     1    20   tail    enable    vss}
    {MA    nfet_01v8     8    4    amp_d   rref_a    tail}
    {MB    nfet_01v8     8    4    amp_out vgate     tail}
    {MREPa nfet_01v8     5    0.15 rref_b  rref_b    vss}
    {MREPb nfet_01v8     5    0.15 rref_b  rref_b    vss}
    {MREPc nfet_01v8     5    0.15 rref_b  rref_b    vss}
    {MREPd nfet_01v8     5    0.15 rref_b  rref_b    vss}
    {MS5   nfet_01v8     4    0.5  sum     trim5     bit5}
    {MS4   nfet_01v8     2    0.5  sum     trim4     bit4}
    {MS3   nfet_01v8     1    0.5  sum     trim3     bit3}
    {MS2   nfet_01v8     0.5  0.5  sum     trim2     bit2}
    {MS1   nfet_01v8     0.42 0.5  sum     trim1     bit1}
    {MS0   nfet_01v8     0.42 0.5  sum     trim0     bit0}
    {MSP   nfet_01v8     2    0.5  hp      gate_p    sum}
    {MSN   nfet_01v8     2    0.5  hn      gate_n    sum}
    {MIN   nfet_01v8     0.42 0.15 sign_n  trim_sign vss}
    {MEN   nfet_01v8     0.42 0.15 enable_n enable   vss}
    {MGP3  nfet_01v8     0.42 0.15 gate_p  trim_sign vss}
    {MGP4  nfet_01v8     0.42 0.15 gate_p  enable_n  vss}
    {MGN3  nfet_01v8     0.42 0.15 gate_n  sign_n    vss}
    {MGN4  nfet_01v8     0.42 0.15 gate_n  enable_n  vss}
    {MSD   nfet_01v8     1    0.5  nbias   enable    mirror}
    {MH    nfet_01v8     1    0.5  ibias   enable_n  nbias}
    {MXS   nfet_01v8     1    0.5  ibias   enable_n  hold}
}

# compensation capacitors, CC with its top plate on vdd and CK on enable_n
set cc_w          30
set cc_l          15
set cc_gap        3.0
set device_gap    1.2
set track_pitch   0.8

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

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc tap_strip {x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::subconn_draw
}

# ----------------------------------------------------------------- cell
# Start from an empty cell, never from the last build on disk.
file delete -force fm_trim_dac.mag
load fm_trim_dac -silent
snap internal

# ----------------------------------------------------------------- device rows
# Gates rise to the channel above a row and both diffusion ends fall to
# the channel below it, so each net needs one track a channel.
proc device_geometry {type w l} {
    set pfet  [string match pfet* $type]
    set shift [expr {$pfet ? 0.18 : 0.155}]
    set pad   [expr {$pfet ? 0.255 : 0.235}]
    return [list [expr {-$w / 2.0 - $shift}] [expr {$w / 2.0 + $pad}] \
                 [expr {$l / 2.0 + 0.145}] [expr {$l / 2.0 + 0.5}]]
}

proc device_row {row y x0 {draw 1}} {
    upvar cells cells
    set x $x0
    set placed {}
    foreach device $row {
        lassign $device name type w l drain gate source
        lassign [device_geometry $type $w $l] bottom pad_top strip half
        set x [expr {$x + $half}]
        if {$draw} { place $cells($type,$w,$l) $x $y }
        lappend placed [list $name $x $y $bottom $pad_top $strip $drain $gate $source]
        set x [expr {$x + $half + $::device_gap}]
    }
    return [list $placed $x]
}

foreach device [concat $pmos_row $nmos_row] {
    lassign $device name type w l
    if {![info exists cells($type,$w,$l)]} {
        set cells($type,$w,$l) [magic::gencell_makecell sky130::sky130_fd_pr__${type} \
            w $w l $l nf 1 guard 0 botc 0]
    }
}
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $unit_w l $unit_l nf 1 guard 0]
set cc_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_w l $cc_l]
load fm_trim_dac

proc nets_of {row which} {
    set nets {}
    foreach device $row {
        lassign $device name type w l drain gate source
        if {$which eq "gate"} { lappend nets $gate } else { lappend nets $drain $source }
    }
    return $nets
}

proc row_extent {row} {
    set top 0
    set bottom 0
    foreach device $row {
        lassign $device name type w l
        lassign [device_geometry $type $w $l] low high
        set top    [expr {max($top, $high)}]
        set bottom [expr {min($bottom, $low)}]
    }
    return [list $bottom $top]
}

# channels and rows, from the top down
set channel(A) [lsort -unique [nets_of $pmos_row gate]]
set channel(B) [lsort -unique [concat [nets_of $pmos_row diffusion] [nets_of $nmos_row gate]]]
set channel(C) [lsort -unique [concat [nets_of $nmos_row diffusion] \
    nbias mirror hold bit5 bit4 bit3 bit2 bit1 bit0 amp_out enable_n vdd vss]]

# A tap strip runs under each row, so every diffusion keeps within the
# 15 um latch-up distance of a tap.
set pmos_y 0.0
lassign [row_extent $pmos_row] low high
set ntap_top     [expr {$pmos_y + $high + 0.7}]
set channel_y(A) [expr {$ntap_top + 1.2}]
set ntap_y       [expr {$pmos_y + $low - 0.9}]
set well_bottom  [expr {$ntap_y - 0.65}]
set channel_y(B) [expr {$well_bottom - 1.0}]
set nmos_top [expr {$channel_y(B) - ([llength $channel(B)] - 1) * $track_pitch - 1.2}]
lassign [row_extent $nmos_row] low high
set nmos_y [expr {$nmos_top - $high}]
set ptap_y       [expr {$nmos_y + $low - 0.9}]
set channel_y(C) [expr {$ptap_y - 1.4}]
foreach name {A B C} direction {1 -1 -1} {
    set index 0
    foreach net $channel($name) {
        set track($name,$net) [expr {$channel_y($name) + $direction * $index * $track_pitch}]
        incr index
    }
}
# The pfet diffusion stubs and the nfet gate stubs meet in channel B, so
# the nfet row is slid until no two of them share a column.
lassign [device_row $pmos_row $pmos_y 3.0] pmos_placed pmos_x1
set falling {}
foreach device $pmos_placed {
    lassign $device name x y bottom pad_top strip
    lappend falling [expr {$x - $strip}] [expr {$x + $strip}]
}
set nmos_x0 ""
for {set step 0} {$step <= 300} {incr step} {
    set x0 [expr {3.0 + 0.1 * $step}]
    set clear 1
    foreach device [lindex [device_row $nmos_row $nmos_y $x0 0] 0] {
        set x [lindex $device 1]
        foreach other $falling {
            if {abs($x - $other) < 0.5} { set clear 0 }
        }
    }
    if {$clear} { set nmos_x0 $x0; break }
}
if {$nmos_x0 eq ""} { error "no clear offset for the nfet row" }
lassign [device_row $nmos_row $nmos_y $nmos_x0] nmos_placed nmos_x1

proc stub {x from to} {
    if {$from < $to} {
        rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$to + 0.18}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$to - 0.18}] [expr {$x + 0.13}] $from
    }
    via1 $x $to
}

proc wire_row {placed gate_channel diffusion_channel} {
    upvar track track reach reach
    foreach device $placed {
        lassign $device name x y bottom pad_top strip drain gate source
        stub $x [expr {$y + $pad_top}] $track($gate_channel,$gate)
        stub [expr {$x - $strip}] [expr {$y + $bottom}] $track($diffusion_channel,$source)
        stub [expr {$x + $strip}] [expr {$y + $bottom}] $track($diffusion_channel,$drain)
        lappend reach($gate_channel,$gate) $x
        lappend reach($diffusion_channel,$source) [expr {$x - $strip}]
        lappend reach($diffusion_channel,$drain) [expr {$x + $strip}]
    }
}
wire_row $pmos_placed A B
wire_row $nmos_placed B C

# ----------------------------------------------------------------- wells and taps
lassign [row_extent $pmos_row] low high
rect nwell 0.6 $well_bottom [expr {$pmos_x1 + 0.3}] [expr {$ntap_top + 0.65}]
rect nsc 1.2 [expr {$ntap_y - 0.15}] 1.5 [expr {$ntap_top + 0.15}]
rect li  1.2 [expr {$ntap_y - 0.15}] 1.5 [expr {$ntap_top + 0.15}]
rect nsd 1.2 [expr {$ntap_y - 0.15}] 1.5 [expr {$ntap_top + 0.15}]
foreach y [list $ntap_y $ntap_top] {
    rect nsc 1.2  [expr {$y - 0.15}] [expr {$pmos_x1 - 0.6}]  [expr {$y + 0.15}]
    rect li  1.12 [expr {$y - 0.15}] [expr {$pmos_x1 - 0.52}] [expr {$y + 0.15}]
    rect nsd 1.08 [expr {$y - 0.15}] [expr {$pmos_x1 - 0.48}] [expr {$y + 0.15}]
}
rect m1 1.2 [expr {$pmos_y - 3.0}] 1.5 [expr {$pmos_y + 3.0}]
rect mcon 1.265 [expr {$pmos_y - 2.8}] 1.435 [expr {$pmos_y + 2.8}]
stub 1.35 [expr {$pmos_y - 3.0}] $track(B,vdd)
lappend reach(B,vdd) 1.35

tap_strip 1.2 [expr {$ptap_y - 0.15}] 1.5 [expr {$nmos_y + 4.0}]
tap_strip 1.2 [expr {$ptap_y - 0.15}] [expr {$nmos_x1 - 0.6}] [expr {$ptap_y + 0.15}]
rect m1 1.2 [expr {$nmos_y - 4.0}] 1.5 [expr {$nmos_y + 4.0}]
rect mcon 1.265 [expr {$nmos_y - 3.8}] 1.435 [expr {$nmos_y + 3.8}]
stub 1.35 [expr {$nmos_y - 4.0}] $track(C,vss)
lappend reach(C,vss) 1.35

# ----------------------------------------------------------------- unit array
# Every unit sink, mirror input and hold diode in one array of two
# columns, a dummy at each end of a column. The codes are spread by error diffusion along the
# array so that every bit keeps its centroid near the middle; an odd count
# leaves one more dummy at the top of the second column.
set slots [expr {$reference_units + $hold_units + 63}]
set rows  [expr {($slots + 1) / 2}]
set wants [concat mirror $reference_units hold $hold_units $bit_units]
foreach {net count} $wants { set given($net) 0 }
set assignment {}
for {set slot 0} {$slot < $slots} {incr slot} {
    set best ""
    set best_lag -1e9
    foreach {net count} $wants {
        set lag [expr {double($count) * ($slot + 1) / $slots - $given($net)}]
        if {$lag > $best_lag} { set best $net; set best_lag $lag }
    }
    incr given($best)
    lappend assignment $best
}
while {[llength $assignment] < 2 * $rows} { lappend assignment dummy }

# column 1 runs down the array and column 2 back up
proc slot_net {column row} {
    if {$row < 0 || $row >= $::rows} { return dummy }
    set slot [expr {$column == 1 ? $row : 2 * $::rows - 1 - $row}]
    return [lindex $::assignment $slot]
}

# The mirror and hold drains lie left of the gate track and every bit
# right of it, which the gate arms below rely on.
set drain_nets {mirror hold nbias bit0 bit1 bit2 bit3 bit4 bit5}
set shared 0
foreach net [lsort -unique [concat $channel(A) $channel(B) $channel(C)]] {
    set seen 0
    foreach name {A B C} { if {[lsearch $channel($name) $net] >= 0} { incr seen } }
    if {$seen > 1} { incr shared }
}
set array_x  [expr {max($pmos_x1, $nmos_x1) + 1.0 + $shared * $track_pitch + 2.0}]
set array_y  [expr {$track(C,[lindex $channel(C) end]) - 4.0}]
set col1_x   [expr {$array_x + $unit_l / 2.0 + 1.4}]
set track_x0 [expr {$col1_x + $unit_l / 2.0 + 1.6}]
foreach net $drain_nets {
    set array_track($net) [expr {$track_x0 + [lsearch $drain_nets $net] * $track_pitch}]
}
set col2_x   [expr {$array_track(bit5) + 1.9 + $unit_l / 2.0 + 0.3}]
set strip    [expr {$unit_l / 2.0 + 0.145}]
set pad      [expr {$unit_l / 2.0 - 0.02}]

proc unit_y {column row} {
    set y [expr {$::array_y - ($row + 1) * $::unit_pitch}]
    if {$column == 2} { set y [expr {$y - $::unit_pitch / 2.0}] }
    return $y
}

foreach column {1 2} cx [list $col1_x $col2_x] side {1 -1} orient {0 180} {
    for {set row -1} {$row <= $rows} {incr row} {
        set y   [unit_y $column $row]
        set net [slot_net $column $row]
        place $unit_cell $cx $y $orient
        set rail_x [expr {$cx - $side * ($strip + 0.7)}]
        rect m1 [expr {min($rail_x, $cx - $side * $strip)}] [expr {$y - 0.3}] \
                [expr {max($rail_x, $cx - $side * $strip)}] [expr {$y + 0.3}]
        if {$net eq "dummy"} {
            foreach s {-1 1} {
                rect m1 [expr {$cx + $s * ($strip + 0.115)}] [expr {$y + 0.3}] [expr {$cx + $s * ($pad - 0.1)}] [expr {$y + 0.89}]
                rect m1 [expr {$cx + $s * ($strip + 0.115)}] [expr {$y - 0.89}] [expr {$cx + $s * ($pad - 0.1)}] [expr {$y - 0.3}]
            }
            continue
        }
        set dx [expr {$cx + $side * ($strip - 0.115)}]
        rect m1 [expr {min($dx, $array_track($net))}] [expr {$y - 0.13}] \
                [expr {max($dx, $array_track($net))}] [expr {$y + 0.13}]
        via12 $array_track($net) $y
        if {[slot_net $column [expr {$row + 1}]] ne "dummy"} {
            rect m1 [expr {$cx - $pad}] [expr {$y - 1.74}] [expr {$cx + $pad}] [expr {$y - 0.66}]
            set bridged($column,$row) 1
        }
    }
    set rail_x [expr {$cx - $side * ($strip + 0.7)}]
    rect m1 [expr {$rail_x - 0.3}] [expr {[unit_y $column $rows] - 0.5}] [expr {$rail_x + 0.3}] [expr {$track(C,vss) + 0.18}]
    via1 $rail_x $track(C,vss)
    lappend reach(C,vss) $rail_x
}

# Gate arms to the nbias track, which carries no drain. An arm from
# column 1 runs at the height of a column 2 unit, so that unit must drain
# to a bit track right of nbias; an arm from column 2 runs at the height
# of a column 1 unit, which must drain to a track left of it.
set arm(1) ""
set arm(2) ""
for {set row 0} {$row < $rows - 1} {incr row} {
    if {$arm(1) eq "" && [info exists bridged(1,$row)] && [string match bit* [slot_net 2 $row]]} {
        set y [expr {[unit_y 1 $row] - $unit_pitch / 2.0}]
        rect m1 [expr {$col1_x + $pad - 0.2}] [expr {$y - 0.13}] [expr {$array_track(nbias) + 0.13}] [expr {$y + 0.13}]
        via12 $array_track(nbias) $y
        set arm(1) $row
    }
    if {$arm(2) eq "" && [info exists bridged(2,$row)] && [slot_net 1 [expr {$row + 1}]] in {mirror hold}} {
        set y [expr {[unit_y 2 $row] - $unit_pitch / 2.0}]
        rect m1 [expr {$array_track(nbias) - 0.13}] [expr {$y - 0.13}] [expr {$col2_x - $pad + 0.2}] [expr {$y + 0.13}]
        via12 $array_track(nbias) $y
        set arm(2) $row
    }
}
if {$arm(1) eq "" || $arm(2) eq ""} { error "no row for an nbias gate arm" }

set array_bottom [expr {[unit_y 2 $rows] - 1.8}]
foreach net $drain_nets {
    set x $array_track($net)
    rect m3 [expr {$x - 0.2}] [expr {$array_bottom + 1.0}] [expr {$x + 0.2}] [expr {$track(C,$net) + 0.19}]
    via2 $x $track(C,$net)
    lappend reach(C,$net) $x
}

# inner tap strips, between each column and the drain tracks
foreach cx [list $col1_x $col2_x] side {1 -1} {
    set tap_x [expr {$cx + $side * ($strip + 0.9)}]
    tap_strip [expr {$tap_x - 0.15}] [expr {$array_bottom}] [expr {$tap_x + 0.15}] [expr {$array_y + 1.6}]
}

set ring_x0 [expr {$array_x - 0.4}]
set ring_x1 [expr {$col2_x + $strip + 1.8}]
box ${ring_x0}um ${array_bottom}um ${ring_x1}um [expr {$array_y + 1.6}]um
sky130::subconn_guard_draw

# ----------------------------------------------------------------- compensation capacitors
# CC and CK sit side by side under channel C, left of the array. Each
# bottom plate rises on metal 3 to amp_out; each top plate rises on metal 4
# and steps down beside its track (vdd for CC, enable_n for CK), since
# Magic cannot stack via 2 and via 3.
set cc_half_x [expr {$cc_w / 2.0 + 0.93}]
set cc_half_y [expr {$cc_l / 2.0 + 0.2}]
set cc_y      [expr {$track(C,[lindex $channel(C) end]) - 3.0 - $cc_half_y}]
foreach index {0 1} top {vdd enable_n} {
    set cc_x [expr {3.0 + $cc_half_x + $index * (2 * $cc_half_x + $cc_gap)}]
    place $cc_cell $cc_x $cc_y
    set x [expr {$cc_x - $cc_w / 2.0 + 2.0}]
    rect m3 [expr {$x - 0.3}] [expr {$cc_y + $cc_half_y - 0.5}] [expr {$x + 0.3}] [expr {$track(C,amp_out) + 0.19}]
    via2 $x $track(C,amp_out)
    lappend reach(C,amp_out) $x
    set x [expr {$cc_x + 2.0}]
    set y $track(C,$top)
    rect m4 [expr {$x - 0.4}] [expr {$cc_y + $cc_l / 2.0 - 1.5}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 1.3}] [expr {$y + 0.25}]
    via2 [expr {$x + 1.0}] $y
    lappend reach(C,$top) [expr {$x + 1.0}]
}

# ----------------------------------------------------------------- risers and tracks
# A net found in more than one channel is joined by a metal 3 riser
# beyond the rows.
set riser_x [expr {max($pmos_x1, $nmos_x1) + 1.0}]
foreach net [lsort -unique [concat $channel(A) $channel(B) $channel(C)]] {
    set ys {}
    foreach name {A B C} {
        if {[info exists track($name,$net)]} { lappend ys $track($name,$net) }
    }
    if {[llength $ys] < 2} continue
    rect m3 [expr {$riser_x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {$riser_x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
    foreach name {A B C} {
        if {[info exists track($name,$net)]} {
            via2 $riser_x $track($name,$net)
            lappend reach($name,$net) $riser_x
        }
    }
    set riser_x [expr {$riser_x + $track_pitch}]
}
if {$riser_x > $array_x - 0.5} { error "the risers run into the unit array" }

set ports {hp hn rref_a rref_b vgate ibias trim5 trim4 trim3 trim2 trim1 trim0 trim_sign enable vdd vss}
set port_x 0.0
foreach name {A B C} {
    foreach net $channel($name) {
        set y $track($name,$net)
        set x1 [expr {[tcl::mathfunc::max {*}$reach($name,$net)] + 0.3}]
        set x0 [expr {[tcl::mathfunc::min {*}$reach($name,$net)] - 0.3}]
        if {[lsearch $ports $net] >= 0 && ![info exists labelled($net)]} {
            set x0 $port_x
            pin $net m2 [expr {$x0 + 0.2}] $y
            set labelled($net) 1
        }
        rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    }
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
puts "fm_trim_dac: DRC errors $errors"
writeall force fm_trim_dac {*}[cellname list children fm_trim_dac]
quit -noprompt
