# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ladder_core.tcl
# Writes build/layout/ladder_core.mag (with its device cells) and build/layout/ladder_core.gds.

set root [pwd]
source [file join $root xschem ladder_sizes.tcl]
set outdir [file join $root build layout]
file mkdir $outdir

# DRAWING HELPERS
# Every coordinate is in um and is rounded to the 5 nm grid.
snap internal

proc grid {um} {
    return [expr {int(round($um * 200.0))}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc paint_square {layer x y side} {
    set half [expr {$side / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
}

set port_index 0
proc pin {name layer x1 y1 x2 y2} {
    global port_index
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_index]
}

proc ladder_net {index} {
    if {$index == 0} {return VREFN}
    if {$index == 32} {return VREFP}
    return C$index
}

# DEVICE CELLS
set strips [expr {32 * $coarse_strips}]
set strip_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $coarse_w]] \
    w $coarse_w l $coarse_l nx [expr {$strips + 4}] guard 1 viagl 100 viagr 100]
set nmos_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $row_wn l $switch_l nf 1 topc 0 botc 1 viagl 100]
set pmos_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
    w $row_wp l $switch_l nf 1 topc 0 botc 1 viagl 100]
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cb_side l $cb_side]

cellname create ladder_core
load ladder_core
snap internal

# FLOOR PLAN
# From the bottom: row switches beside the lower MIM row, the even ladder nets, the strip array
# beside the upper MIM row, and the odd ladder nets.
set track_pitch 1.2
set track_width 0.5

set vss_y 2.0
set avdd_y 4.0
set switch_w [expr {max($row_wp, $row_wn)}]
set device_y [expr {$avdd_y + 2.0 + $switch_w / 2.0 + 1.31}]
set jog_y [expr {$device_y + $switch_w / 2.0 + 1.31 + 0.6}]
set seg_y [expr {$jog_y + 2.1}]
set bus_y [expr {$seg_y + 2.5}]

# The kit's MIM unit: its bottom plate overhangs the top plate by 0.2 um, and more on the right,
# where the column of contacts to the bottom plate runs.
set cap_half_w [expr {$cb_side / 2.0 + 0.93}]
set cap_half_h [expr {$cb_side / 2.0 + 0.2}]
set cap_strap [expr {$cb_side / 2.0 + 0.67}]
set cap_reach [expr {$cb_side / 2.0 - 1.0}]
set cap_pitch [expr {2 * $cap_half_w + 5.14}]

set lower_track0 [expr {max($bus_y + 0.4, 2 * $cap_half_h) + 2.6}]
set lower_top [expr {$lower_track0 + 16 * $track_pitch}]
set cap_y1 [expr {$lower_top + 2.8 + $cap_half_h}]

# The kit generator shortens the body by 80 nm at each end and puts its contact pad just beyond.
set body_half [expr {$coarse_l / 2.0 - 0.08}]
set pad_inner [expr {$body_half + 0.055}]
set pad_outer [expr {$body_half + 2.10}]
set ring_half [expr {$body_half + 2.81}]
set strip_pitch [expr {$coarse_w + 0.48}]
set strip_half [expr {($strips + 4) * $strip_pitch / 2.0 - 0.24}]
set array_x [expr {$strip_half + 10.4}]
set array_y [expr {$lower_top + 1.75 + $ring_half}]
set upper_track0 [expr {$array_y + $ring_half + 1.75}]
set ring_left [expr {$array_x - $strip_half - 0.65}]
set ring_right [expr {$array_x + $strip_half + 0.65}]
set track_left [expr {$array_x - $strip_half + 12.5}]
set track_right [expr {$array_x + $strip_half - 12.5}]

proc track_y {index} {
    global lower_track0 upper_track0 track_pitch
    if {$index % 2 == 0} {
        return [expr {$lower_track0 + $index / 2 * $track_pitch}]
    }
    return [expr {$upper_track0 + ($index - 1) / 2 * $track_pitch}]
}

# STRIP ORDER
# Both ladder halves share one centroid: the sequence pairs segment 16+k with segment 15-k, and it
# runs forward, backward, forward and backward over the four quarters of the array. Every segment
# then has its four strips at positions i, 63-i, 64+i and 127-i, so a linear gradient along the
# array moves every segment alike and leaves the ratio of the halves at one.
set sequence {}
for {set k 0} {$k < 16} {incr k} {
    lappend sequence [expr {16 + $k}] [expr {15 - $k}]
}
set order {}
for {set quarter 0} {$quarter < $coarse_strips} {incr quarter} {
    if {$quarter % 2 == 0} {
        lappend order {*}$sequence
    } else {
        lappend order {*}[lreverse $sequence]
    }
}

# STRIP ARRAY
place $strip_cell $array_x $array_y
for {set position 0} {$position < $strips} {incr position} {
    set segment [lindex $order $position]
    set x [expr {$array_x + ($position + 2 - ($strips + 3) / 2.0) * $strip_pitch}]
    # Odd segments are turned round, so every even net lies below the array and every odd one above.
    set lower [expr {$segment + $segment % 2}]
    set upper [expr {$segment + 1 - $segment % 2}]
    set y [track_y $lower]
    paint_box metal1 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$array_y - $pad_inner - 0.2}]
    paint_square via1 $x $y 0.3
    set y [track_y $upper]
    paint_box metal1 [expr {$x - 0.5}] [expr {$array_y + $pad_inner + 0.2}] [expr {$x + 0.5}] [expr {$y + 0.25}]
    paint_square via1 $x $y 0.3
}

# DUMMY STRIPS
# The two strips at each end are tied at both ends to the guard ring, which is VSS.
set dummy_edge [expr {$strip_half - 2 * $strip_pitch + 0.24}]
foreach sign {-1 1} {
    set near [expr {$array_x + $sign * $dummy_edge}]
    set far [expr {$array_x + $sign * ($strip_half + 0.95)}]
    foreach end {-1 1} {
        paint_box metal1 $near [expr {$array_y + $end * $pad_inner}] $far [expr {$array_y + $end * $pad_outer}]
    }
    paint_box metal1 [expr {$array_x + $sign * ($strip_half + 0.36)}] [expr {$array_y - $pad_outer}] \
        $far [expr {$array_y + $pad_outer}]
}

# LADDER NETS
for {set index 0} {$index <= 32} {incr index} {
    set y [track_y $index]
    set right $track_right
    if {$index % 16 == 0} {
        set right [expr {$ring_right + 6.0 + 4 * $cap_pitch}]
    }
    paint_box metal2 $track_left [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
    pin [ladder_net $index] metal2 $track_left [expr {$y - $track_width / 2}] \
        [expr {$track_left + 2.0}] [expr {$y + $track_width / 2}]
}

# CB
# Common centroid: the upper row reads P N N P and the lower row N P P N. The lower row is mirrored,
# so that its bottom-plate strap and the upper row's never meet in the channel between them.
set cap_x0 [expr {$ring_right + 6.0 + $cap_half_w}]
set cap_rows [list [list $cap_half_h {N P P N} -1] [list $cap_y1 {P N N P} 1]]
foreach row $cap_rows {
    lassign $row y kinds side
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$cap_x0 + $column * $cap_pitch}]
        if {[lindex $kinds $column] eq "P"} {
            set top 32
            set bottom 16
        } else {
            set top 16
            set bottom 0
        }
        # Straps run from the plates into the channel on metal4 and step down to the ladder net there.
        if {$side > 0} {
            place $cap_cell $x $y
            set plate_x [expr {$x - 8.0}]
            set strap_x [expr {$x + $cap_strap}]
        } else {
            place $cap_cell $x $y h
            set plate_x [expr {$x + 8.0}]
            set strap_x [expr {$x - $cap_strap}]
        }
        foreach {net sx width step} [list $top $plate_x 1.0 1.6 $bottom $strap_x 0.48 -1.6] {
            set ty [track_y $net]
            paint_box metal4 [expr {$sx - $width / 2}] [expr {$ty - $side * 0.5}] \
                [expr {$sx + $width / 2}] [expr {$y - $side * $cap_reach}]
            paint_square via3 $sx $ty 0.4
            paint_box metal3 [expr {$sx - 0.5 * ($step > 0 ? 1 : -1)}] [expr {$ty - 0.35}] \
                [expr {$sx + $step + 0.6 * ($step > 0 ? 1 : -1)}] [expr {$ty + 0.35}]
            paint_square via2 [expr {$sx + $step}] $ty 0.4
        }
    }
}

# ROW SWITCHES
# Each column holds the PMOS on the left and the NMOS on the right. Sources join on SEG, drains
# on BUS above them, and ROW, ROWB and SEG leave at the bottom edge.
set switch_pitch 25.5
set switch_x0 [expr {$array_x - $strip_half + 14.0}]
set sd_inner [expr {$switch_l / 2.0 + 0.03}]
set sd_outer [expr {$switch_l / 2.0 + 0.26}]

for {set j 0} {$j < 32} {incr j} {
    set x [expr {$switch_x0 + $j * $switch_pitch}]
    foreach {kind dx w} [list p -4.0 $row_wp n 4.0 $row_wn] {
        set cx [expr {$x + $dx}]
        place [set ${kind}mos_cell] $cx $device_y
        set source_x [expr {$cx - 2.5}]
        set drain_x [expr {$cx + 2.5}]
        # source and drain up to their jogs
        paint_box metal1 [expr {$cx - $sd_outer}] $device_y [expr {$cx - $sd_inner}] [expr {$jog_y + 0.4}]
        paint_box metal1 [expr {$cx + $sd_inner}] $device_y [expr {$cx + $sd_outer}] [expr {$jog_y + 0.4}]
        paint_box metal1 [expr {$source_x - 0.2}] $jog_y [expr {$cx - $sd_inner}] [expr {$jog_y + 0.4}]
        paint_box metal1 [expr {$cx + $sd_inner}] $jog_y [expr {$drain_x + 0.2}] [expr {$jog_y + 0.4}]
        paint_box metal1 [expr {$source_x - 0.2}] $jog_y [expr {$source_x + 0.2}] [expr {$seg_y + 0.3}]
        paint_square via1 $source_x $seg_y 0.26
        paint_box metal1 [expr {$drain_x - 0.2}] $jog_y [expr {$drain_x + 0.2}] [expr {$bus_y + 0.3}]
        paint_square via1 $drain_x $bus_y 0.26
        # gate down to the edge
        set gate_top [expr {$device_y - $w / 2.0 - 0.12}]
        if {$kind eq "p"} {
            set gate_name ROWB$j
            set tie_y $avdd_y
        } else {
            set gate_name ROW$j
            set tie_y $vss_y
        }
        paint_box metal1 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] $gate_top
        pin $gate_name metal1 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] 1.0
        # guard ring down to its rail
        paint_box metal1 [expr {$cx - 1.18}] [expr {$tie_y - 0.3}] [expr {$cx - 0.95}] $device_y
        paint_box metal1 [expr {$cx - 1.27}] [expr {$tie_y - 0.3}] [expr {$cx - 0.87}] [expr {$tie_y + 0.3}]
        paint_square via1 [expr {$cx - 1.07}] $tie_y 0.26
    }
    set left [expr {$x - 8.7}]
    paint_box metal2 $left [expr {$seg_y - 0.3}] [expr {$x + 1.7}] [expr {$seg_y + 0.3}]
    paint_square via2 [expr {$x - 8.5}] $seg_y 0.4
    paint_box metal3 [expr {$x - 8.75}] 0 [expr {$x - 8.25}] [expr {$seg_y + 0.3}]
    pin SEG$j metal3 [expr {$x - 8.75}] 0 [expr {$x - 8.25}] 1.0
}

set bus_left [expr {$switch_x0 - 1.9}]
set bus_right [expr {$switch_x0 + 31 * $switch_pitch + 6.9}]
paint_box metal2 $bus_left [expr {$bus_y - 0.4}] $bus_right [expr {$bus_y + 0.4}]
pin BUS metal2 $bus_left [expr {$bus_y - 0.4}] [expr {$bus_left + 2.0}] [expr {$bus_y + 0.4}]

# SUPPLY RAILS
set rail_left [expr {$ring_left - 1.0}]
paint_box metal2 $rail_left [expr {$vss_y - 0.5}] $bus_right [expr {$vss_y + 0.5}]
paint_box metal2 $rail_left [expr {$avdd_y - 0.5}] $bus_right [expr {$avdd_y + 0.5}]
pin VSS metal2 $rail_left [expr {$vss_y - 0.5}] [expr {$rail_left + 2.0}] [expr {$vss_y + 0.5}]
pin AVDD metal2 $rail_left [expr {$avdd_y - 0.5}] [expr {$rail_left + 2.0}] [expr {$avdd_y + 0.5}]
# The strip array's guard ring reaches the VSS rail down its left side.
paint_box metal1 [expr {$ring_left - 1.0}] [expr {$vss_y - 0.5}] [expr {$ring_left + 0.05}] $array_y
paint_square via1 [expr {$ring_left - 0.5}] $vss_y 0.3

# OUTPUT
select top cell
set bbox [box values]
puts "ladder_core: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] um"
cd $outdir
writeall force $strip_cell $nmos_cell $pmos_cell $cap_cell ladder_core
gds write ladder_core.gds
cd $root
quit -noprompt
