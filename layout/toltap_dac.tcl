# Toltap string DAC layout
# Run from the project's root with Magic and the kit's magicrc (make layout).

set gds_out build/layout/toltap_dac.gds
puts "toltap_dac: drawing"

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc label_at {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# Contact from locali to metal1 at a point
proc mcon_at {x y} {
    rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m1 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Via from metal1 to metal2 at a point
proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via from metal2 to metal3 at a point
proc via2_at {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Interface between the string (left, up to its right edge) and the tree (right).
# Metal2 tracks 0.3 um wide along x: n1_k at dac_track(k) for k = 0..63, then the level-1
# selects s1_0 s1b_0 s1_1 s1b_1 s1_2 s1b_2 s1_3 s1b_3 at dac_track(64..71).
# Supply straps on metal3 along x under both parts: vss from -2.2 to -1.2, vdd from -3.8 to -2.8.
set dac_track_y0 2.0
set dac_track_pitch 1.4
set dac_gap 2.0
set dac_vss_strap {-2.2 -1.2}
set dac_vdd_strap {-3.8 -2.8}
set dac_selects {s1_0 s1b_0 s1_1 s1b_1 s1_2 s1b_2 s1_3 s1b_3}

proc dac_track {k} {
    global dac_track_y0 dac_track_pitch
    return [expr {$dac_track_y0 + $k * $dac_track_pitch}]
}

# String and first switch level

# Geometry in um. Bars lie along x, end to end, 32 a row with a dummy in slot 0 and slot 33.
# Offsets along y are taken from the bar's edge, so that they follow the bar's width.
set bar_width 5.73
set bar_half [expr {$bar_width / 2.0}]
set string_pitch 5.64      ;# bar length 5.16 and the kit's 0.48 between bars
set string_row [expr {2 * $bar_half + 12.75}]   ;# row pitch
set string_x0 6.58         ;# centre of slot 0
set string_y0 [expr {$bar_half + 5.475}]        ;# centre of row 0, its lowest metal3 clear of the vss strap
set string_head 2.52       ;# metal1 on a head reaches this far from the bar's centre
set string_lane [expr {$bar_half + 0.525}]      ;# n1 lanes above and below the bar's centre
set string_riser 0.35      ;# n1 risers beside a slot's centre, over the bar body
set string_vss_x 1.0       ;# supply spines at the left
set string_vdd_x 2.0

# Name a node of the string
proc node_name {i} {
    switch -- $i {
        0 { return vss }
        24 { return lvl24 }
        72 { return lvl72 }
        256 { return vref }
    }
    return t$i
}

# Find the x of slot s, of the joint between slots j and j + 1, and the y of row r
proc slot_x {s} { expr {$::string_x0 + $s * $::string_pitch} }
proc joint_x {j} { expr {$::string_x0 + ($j + 0.5) * $::string_pitch} }
proc row_y {r} { expr {$::string_y0 + $r * $::string_row} }

# Find the joint of node q of row r. Even rows run to the right, odd rows back to the left.
proc node_joint {r q} { expr {$r % 2 ? 32 - $q : $q} }

# Find the distance from a row's centre of a feature at d beyond the bar's edge
proc beyond {d} { expr {$::bar_half + $d} }

# Find the y of select lane k above the n-switches (s1_k) or below the p-switches (s1b_k)
proc select_y {r k inverted} {
    set y [row_y $r]
    expr {$inverted ? $y - [beyond 3.375] - 0.6 * $k : $y + [beyond 3.075] + 0.6 * $k}
}

# Find the x of the n1 riser of row r in the block of slots 4b + 1 to 4b + 4
proc riser_x {r b} {
    expr {[slot_x [expr {4 * $b + 1 + $r / 2}]] + ($r % 2 ? 1 : -1) * $::string_riser}
}

# Put a via from metal3 to metal4 at a point, on pads of the minimum metal3 area. On a
# vertical metal3 wire 0.4 um wide, pass half 0.2 to keep the pad flush with the wire.
proc via3_at {x y {half 0.25}} {
    rect m3 [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a tap rail along x: diffusion, contacts, local interconnect and metal1
proc tap_rail {kind y x1 x2} {
    if {$kind eq "n"} { lassign {nsd nsc} diff cont } else { lassign {psd psc} diff cont }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.05}] [expr {$y - 0.1}] [expr {$x2 - 0.05}] [expr {$y + 0.1}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

proc draw_string {} {
    global string_pitch string_head string_lane string_vss_x string_vdd_x dac_selects
    set top [lindex [cellname list self] 0]
    snap internal

    # Make the unit cells, gate contacts away from the bars
    set bar [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w $::bar_width l 1.0 nx 1 guard 0]
    set nswitch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w 1.2 l 0.45 nf 1 guard 0 topc 1 botc 0]
    set pswitch [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w 1.5 l 0.4 nf 1 guard 0 topc 0 botc 1]
    load $top

    set right [expr {[slot_x 33] + 2.58}]
    set lane_x1 [expr {[joint_x 0] - 1.0}]
    set spine_x0 [expr {$right + 1.5}]
    set drop_x [expr {$spine_x0 + 7 * 0.8 + 0.8}]
    set edge [expr {$drop_x + 1.3}]

    # Paint the n-wells of the p-switches before any tap
    for {set r 0} {$r < 8} {incr r} {
        set y [row_y $r]
        rect nwell 1.5 [expr {$y - [beyond 6.275]}] [expr {$right + 0.5}] [expr {$y - [beyond 0.795]}]
    }

    for {set r 0} {$r < 8} {incr r} {
        set y [row_y $r]

        # Place the bars, with a dummy at each end tied to the end node
        for {set s 0} {$s <= 33} {incr s} {
            getcell $bar 90 child 0 0 parent [um [slot_x $s]] [um $y]
        }
        foreach s {0 33} {
            rect m1 [expr {[slot_x $s] - $string_head}] [expr {$y - 0.5}] \
                [expr {[slot_x $s] + $string_head}] [expr {$y + 0.5}]
        }

        # Join neighbouring heads at every joint
        for {set j 0} {$j <= 32} {incr j} {
            set x [joint_x $j]
            rect m1 [expr {$x - 0.4}] [expr {$y - [beyond -0.02]}] [expr {$x + 0.4}] [expr {$y + [beyond -0.02]}]
        }

        # Draw the supply rails, p-taps above the n-switches and n-taps below the p-switches
        set p_rail [expr {$y + [beyond 5.575]}]
        set n_rail [expr {$y - [beyond 5.775]}]
        tap_rail p $p_rail [expr {$string_vss_x - 0.3}] $right
        tap_rail n $n_rail [expr {$string_vdd_x - 0.3}] $right
        via1_at $string_vss_x $p_rail
        via2_at $string_vss_x $p_rail
        via1_at $string_vdd_x $n_rail
        via2_at $string_vdd_x $n_rail

        # Run the select lanes on metal2 across the row to their spines
        for {set k 0} {$k < 4} {incr k} {
            foreach inverted {0 1} {
                set lane [select_y $r $k $inverted]
                set spine [expr {$spine_x0 + 0.8 * (2 * $k + $inverted)}]
                rect m2 $lane_x1 [expr {$lane - 0.15}] [expr {$spine + 0.2}] [expr {$lane + 0.15}]
                via2_at $spine $lane
            }
        }

        # Place the switches of the row's 32 nodes, n above each joint and p below it
        for {set q 0} {$q < 32} {incr q} {
            set i [expr {32 * $r + $q}]
            set x [joint_x [node_joint $r $q]]
            getcell $nswitch child 0 0 parent [um [expr {$x + 0.37}]] [um [expr {$y + [beyond 1.73]}]]
            getcell $pswitch child 0 0 parent [um [expr {$x + 0.345}]] [um [expr {$y - [beyond 1.905]}]]

            # Run the tap wire through the joint to both sources
            rect m1 [expr {$x - 0.115}] [expr {$y - [beyond 1.075]}] [expr {$x + 0.115}] [expr {$y + [beyond 1.075]}]
            label_at [node_name $i] m1 $x [expr {$y + 0.9}]

            # Take the drains to the n1 lanes
            set nd [expr {$x + 0.74}]
            set pd [expr {$x + 0.69}]
            rect m1 [expr {$nd - 0.115}] [expr {$y + $string_lane}] [expr {$nd + 0.115}] [expr {$y + [beyond 1.075]}]
            rect m1 [expr {$pd - 0.115}] [expr {$y - [beyond 1.075]}] [expr {$pd + 0.115}] [expr {$y - $string_lane}]
            via1_at $nd [expr {$y + $string_lane}]
            via1_at $pd [expr {$y - $string_lane}]

            # Take the gates to their select lanes
            set k [expr {$i % 4}]
            set ng [expr {$x + 0.37}]
            set pg [expr {$x + 0.345}]
            set lane [select_y $r $k 0]
            rect m1 [expr {$ng - 0.115}] [expr {$y + [beyond 2.375]}] [expr {$ng + 0.115}] $lane
            via1_at $ng $lane
            set lane [select_y $r $k 1]
            rect m1 [expr {$pg - 0.115}] $lane [expr {$pg + 0.115}] [expr {$y - [beyond 2.775]}]
            via1_at $pg $lane
        }

        # Join each group of four on its n1 lanes and run it over the rows to its track.
        # The riser climbs to metal4 at the height of the track, and metal4 carries it right.
        for {set c 0} {$c < 8} {incr c} {
            set k [expr {8 * $r + $c}]
            set block [expr {$r % 2 ? 7 - $c : $c}]
            set xr [riser_x $r $block]
            set joints [lmap q [list [expr {4 * $c}] [expr {4 * $c + 3}]] { joint_x [node_joint $r $q] }]
            set x1 [expr {min($xr - 0.2, [tcl::mathfunc::min {*}$joints] + 0.58)}]
            set x2 [expr {max($xr + 0.2, [tcl::mathfunc::max {*}$joints] + 0.9)}]
            foreach side {1 -1} {
                set lane [expr {$y + $side * $string_lane}]
                rect m2 $x1 [expr {$lane - 0.15}] $x2 [expr {$lane + 0.15}]
                via2_at $xr $lane
            }
            label_at n1_$k m2 [expr {[tcl::mathfunc::min {*}$joints] + 1.94}] [expr {$y + $string_lane}]
            set track [dac_track $k]
            rect m3 [expr {$xr - 0.2}] [expr {min($track, $y - $string_lane)}] \
                [expr {$xr + 0.2}] [expr {max($track, $y + $string_lane)}]
            via3_at $xr $track 0.2
            rect m4 $xr [expr {$track - 0.15}] $drop_x [expr {$track + 0.15}]
        }
    }

    # Link the rows on metal3 at their ends
    for {set r 0} {$r < 7} {incr r} {
        set x [joint_x [node_joint $r 32]]
        foreach y [list [row_y $r] [row_y [expr {$r + 1}]]] {
            via1_at $x $y
            via2_at $x $y
        }
        rect m3 [expr {$x - 0.2}] [row_y $r] [expr {$x + 0.2}] [row_y [expr {$r + 1}]]
    }

    # Wire the string's ends on metal1, vss into its spine and vref to the left edge
    set y [row_y 0]
    rect m1 [expr {$string_vss_x - 0.16}] [expr {$y - 0.5}] [joint_x 0] [expr {$y + 0.5}]
    via1_at $string_vss_x $y
    via2_at $string_vss_x $y
    set y [row_y 7]
    rect m1 0 [expr {$y - 0.5}] [joint_x 0] [expr {$y + 0.5}]
    label_at vref m1 0.3 $y

    # Take levels 24 and 72 out to the left edge on their own metal4 wires. Level 24 drops
    # on metal3 below the tracks first, because the n1 tracks of row 0 pass over it on metal4.
    # Level 72 runs midway between the two tracks below its row.
    set below [expr {int(([row_y 2] - $::dac_track_y0) / $::dac_track_pitch)}]
    foreach i {24 72} out_y [list 0.0 [expr {[dac_track $below] + $::dac_track_pitch / 2.0}]] {
        set r [expr {$i / 32}]
        set x [joint_x [node_joint $r [expr {$i % 32}]]]
        set y [row_y $r]
        via1_at $x $y
        via2_at $x $y
        rect m3 [expr {$x - 0.2}] [expr {min($y, $out_y)}] [expr {$x + 0.2}] [expr {max($y, $out_y)}]
        via3_at $x $out_y
        rect m4 0 [expr {$out_y - 0.15}] $x [expr {$out_y + 0.15}]
        label_at lvl$i m4 0.3 $out_y
    }

    # Run the select spines through every row, and out on metal4 at their tracks
    set top_y [row_y 7]
    foreach name $dac_selects j {0 1 2 3 4 5 6 7} {
        set x [expr {$spine_x0 + 0.8 * $j}]
        set track [dac_track [expr {64 + $j}]]
        rect m3 [expr {$x - 0.2}] [select_y 0 3 1] [expr {$x + 0.2}] [select_y 7 3 0]
        via3_at $x $track 0.2
        rect m4 $x [expr {$track - 0.15}] $drop_x [expr {$track + 0.15}]
    }

    # Drop every track to its metal2 stub at the right edge. The stubs stay right of the
    # select spines, where no select lane runs on metal2.
    for {set k 0} {$k < 72} {incr k} {
        set track [dac_track $k]
        via3_at $drop_x $track
        via2_at $drop_x $track
        rect m2 $drop_x [expr {$track - 0.15}] $edge [expr {$track + 0.15}]
    }

    # Draw the supply spines and straps. The vdd spine passes under the vss strap on metal2.
    global dac_vss_strap dac_vdd_strap
    rect m3 [expr {$string_vss_x - 0.3}] [lindex $dac_vss_strap 0] [expr {$string_vss_x + 0.3}] [expr {$top_y + [beyond 5.775]}]
    rect m3 [expr {$string_vdd_x - 0.3}] -0.6 [expr {$string_vdd_x + 0.3}] [expr {$top_y - [beyond 5.575]}]
    via2_at $string_vdd_x -0.4
    via2_at $string_vdd_x -3.3
    rect m2 [expr {$string_vdd_x - 0.2}] -3.3 [expr {$string_vdd_x + 0.2}] -0.4
    rect m3 0 [lindex $dac_vss_strap 0] $edge [lindex $dac_vss_strap 1]
    rect m3 0 [lindex $dac_vdd_strap 0] $edge [lindex $dac_vdd_strap 1]
    return $edge
}

# Switch tree and decoders

# Paint a stack of gates along y that share one diffusion, and return the y of its contact
# strips. Every gate runs along x, so that a device fits in one 1.4 um row of the interface
# tracks. The strips are 0.73 um apart, the least that keeps a 0.45 um gate clear of them.
proc tree_stack {type x y length widths {bare {}} {dir 1}} {
    set diff [expr {[string match n* $type] ? "ndiff" : "pdiff"}]
    set cont [expr {[string match n* $type] ? "ndc" : "pdc"}]
    set count [llength $widths]
    set ys {}
    for {set i 0} {$i <= $count} {incr i} { lappend ys [expr {$y + $dir * 0.73 * $i}] }

    # Paint diffusion and channels over the poly already drawn
    for {set i 0} {$i < $count} {incr i} {
        set w [lindex $widths $i]
        set y1 [expr {[lindex $ys $i] - ($i == 0 ? $dir * 0.145 : 0)}]
        set y2 [expr {[lindex $ys $i+1] + ($i == $count - 1 ? $dir * 0.145 : 0)}]
        rect $diff $x $y1 [expr {$x + $w}] $y2
        set gate_y [expr {$y + $dir * (0.365 + 0.73 * $i)}]
        rect $type $x [expr {$gate_y - $length / 2}] [expr {$x + $w}] [expr {$gate_y + $length / 2}]
    }

    # Contact the strips up to metal1
    for {set i 0} {$i <= $count} {incr i} {
        if {$i in $bare} { continue }
        set w [tcl::mathfunc::min {*}[lrange $widths [expr {max(0, $i - 1)}] [expr {min($i, $count - 1)}]]]
        set yc [lindex $ys $i]
        rect $cont [expr {$x + 0.06}] [expr {$yc - 0.085}] [expr {$x + $w - 0.06}] [expr {$yc + 0.085}]
        rect li [expr {$x - 0.02}] [expr {$yc - 0.085}] [expr {$x + $w + 0.02}] [expr {$yc + 0.085}]
        rect mcon [expr {$x + 0.09}] [expr {$yc - 0.085}] [expr {$x + $w - 0.09}] [expr {$yc + 0.085}]
        rect m1 [expr {$x + 0.03}] [expr {$yc - 0.13}] [expr {$x + $w - 0.03}] [expr {$yc + 0.13}]
    }
    return $ys
}

# Contact a gate up to locali, and on up to metal1 unless told otherwise
proc tree_poly_contact {x y {metal 1}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    if {$metal} { mcon_at $x $y }
}

# Stack vias from metal1 to metal3
proc tree_stack_via {x y} {
    via1_at $x $y
    via2_at $x $y
}

# Run metal2 along x, with vias down at the ends that ends asks for
proc tree_track {y x1 x2 {ends {1 1}}} {
    rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
    foreach x [list $x1 $x2] end $ends { if {$end} { via1_at $x $y } }
}

# Run a line along y
proc tree_vline {layer x y1 y2 {half 0.115}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Draw a tap strip along y and carry its locali down to a via stack on a supply strap
proc tree_tap {kind x y1 y2 strap_y} {
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] [expr {$x - 0.175}] $y1 [expr {$x + 0.175}] $y2
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect li [expr {$x - 0.085}] [expr {$strap_y - 0.165}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    mcon_at $x $strap_y
    tree_stack_via $x $strap_y
}

# Draw one transmission gate of a tree column. The nfet takes its select from a line left of
# it and the pfet from a line right of it. One node is a metal1 bar across both devices, at
# y + 0.73 or, with bar_low, at y. The other is left to the caller.
proc tree_switch {column row select {bar_low 0}} {
    lassign $column nx px nw pw nl pl nlines plines
    set y [dac_track $row]
    set gate_y [expr {$y + 0.365}]
    rect poly [expr {[lindex $nlines $select] - 0.165}] [expr {$gate_y - $nl / 2}] [expr {$nx + $nw + 0.13}] [expr {$gate_y + $nl / 2}]
    rect poly [expr {$px - 0.13}] [expr {$gate_y - $pl / 2}] [expr {[lindex $plines $select] + 0.165}] [expr {$gate_y + $pl / 2}]
    tree_stack nfetlvt $nx $y $nl [list $nw]
    tree_stack pfetlvt $px $y $pl [list $pw]
    tree_poly_contact [lindex $nlines $select] $gate_y
    tree_poly_contact [lindex $plines $select] $gate_y
    set bar_y [expr {$bar_low ? $y : $y + 0.73}]
    rect m1 [expr {$nx + 0.03}] [expr {$bar_y - 0.13}] [expr {$px + $pw - 0.03}] [expr {$bar_y + 0.13}]
}

# Draw the two-to-four decoder of one level. The input inverters take rows first and
# first + 1, and each select a stack of NAND2 and inverter that ends at the y of its s output.
# outputs holds the y of the metal2 taps of sb and s for each select. With dir -1 the stacks
# grow downwards, so that sb lands 1.4 um above s.
proc tree_decoder {x0 level first outputs {dir 1}} {
    global tree_dec
    dict with tree_dec {}
    set low b[expr {2 * $level - 2}]
    set high b[expr {2 * $level - 1}]
    set lines [dict create $low [lindex $line_x 0] ${low}n [lindex $line_x 1] $high [lindex $line_x 2] ${high}n [lindex $line_x 3]]
    set edge [expr {$x0 + $width}]
    set line_y1 [dac_track $first]
    set line_y2 $line_y1

    # Draw the input inverters, with their ports from the right edge
    foreach input [list $low $high] row [list $first [expr {$first + 1}]] {
        set y [dac_track $row]
        set gate_y [expr {$y + 0.365}]
        rect poly [expr {$x0 + [dict get $lines $input] - 0.165}] [expr {$gate_y - 0.085}] [expr {$x0 + $p_x + 1.63}] [expr {$gate_y + 0.085}]
        tree_stack nfet [expr {$x0 + $n_x}] $y 0.17 {0.75}
        tree_stack pfet [expr {$x0 + $p_x}] $y 0.17 {1.5}
        tree_poly_contact [expr {$x0 + [dict get $lines $input]}] $gate_y
        rect m1 [expr {$x0 + $vss_x - 0.2}] [expr {$y - 0.13}] [expr {$x0 + $n_x + 0.3}] [expr {$y + 0.13}]
        rect m1 [expr {$x0 + $p_x + 1.2}] [expr {$y - 0.13}] [expr {$x0 + $vdd_x + 0.2}] [expr {$y + 0.13}]
        rect m1 [expr {$x0 + $n_x + 0.03}] [expr {$y + 0.6}] [expr {$x0 + $p_x + 1.47}] [expr {$y + 0.86}]
        tree_track [expr {$y + 0.73}] [expr {$x0 + $n_x + 0.35}] [expr {$x0 + [dict get $lines ${input}n]}]
        set x [expr {$x0 + [dict get $lines $input]}]
        rect m2 $x [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
        via1_at $x $y
        rect m1 [expr {$x - 0.165}] [expr {$y - 0.16}] [expr {$x + 0.165}] [expr {$gate_y + 0.165}]
        label_at $input m2 [expr {$edge - 0.15}] $y
    }

    # Stack NAND2 and select inverter, sharing the supply contact
    for {set j 0} {$j < 4} {incr j} {
        lassign [lindex $outputs $j] sb_y s_y
        set top [expr {$s_y - $dir * 2.19}]
        set gates {}
        foreach i {0 1 2} { lappend gates [expr {$top + $dir * (0.365 + 0.73 * $i)}] }
        lassign $gates a_y b_y g_y
        set a_x [expr {$x0 + [dict get $lines [expr {$j & 1 ? $low : "${low}n"}]]}]
        set b_x [expr {$x0 + [dict get $lines [expr {$j & 2 ? $high : "${high}n"}]]}]
        set gap [expr {$x0 + $gap_x}]
        rect poly [expr {$a_x - 0.165}] [expr {$a_y - 0.085}] [expr {$x0 + $p_x + 1.63}] [expr {$a_y + 0.085}]
        rect poly [expr {$b_x - 0.165}] [expr {$b_y - 0.085}] [expr {$x0 + $p_x + 1.63}] [expr {$b_y + 0.085}]
        rect poly [expr {$x0 + $n_x - 0.13}] [expr {$g_y - 0.085}] [expr {$x0 + $p_x + 2.63}] [expr {$g_y + 0.085}]
        set ys [tree_stack nfet [expr {$x0 + $n_x}] $top 0.17 {1.5 1.5 1.5} {1} $dir]
        tree_stack pfet [expr {$x0 + $p_x}] $top 0.17 {1.5 1.5 2.5} {} $dir
        lassign $ys c0 c1 c2 c3
        tree_poly_contact $a_x $a_y
        tree_poly_contact $b_x $b_y
        tree_poly_contact $gap $g_y 0

        # Join sb across the gap and on to the select inverter's gate
        rect m1 [expr {$x0 + $n_x + 0.03}] [expr {$c0 - 0.13}] [expr {$gap + 0.13}] [expr {$c0 + 0.13}]
        rect m1 [expr {$gap - 0.13}] [expr {$c1 - 0.13}] [expr {$x0 + $p_x + 1.47}] [expr {$c1 + 0.13}]
        tree_vline m1 $gap [expr {min($c0, $c1)}] [expr {max($c0, $c1)}] 0.13
        mcon_at $gap $c1
        tree_vline li $gap [expr {min($c1, $g_y)}] [expr {max($c1, $g_y)}] 0.085

        # Tie the sources to the rails, join s across the gap
        rect m1 [expr {$x0 + $p_x + 1.2}] [expr {$c0 - 0.13}] [expr {$x0 + $vdd_x + 0.2}] [expr {$c0 + 0.13}]
        rect m1 [expr {$x0 + $vss_x - 0.2}] [expr {$c2 - 0.13}] [expr {$x0 + $n_x + 1.2}] [expr {$c2 + 0.13}]
        rect m1 [expr {$x0 + $p_x + 1.2}] [expr {$c2 - 0.13}] [expr {$x0 + $vdd_x + 0.2}] [expr {$c2 + 0.13}]
        rect m1 [expr {$x0 + $n_x + 0.03}] [expr {$c3 - 0.13}] [expr {$x0 + $p_x + 2.47}] [expr {$c3 + 0.13}]
        via1_at $gap $sb_y
        via1_at [expr {$x0 + $n_x + 0.35}] $s_y
        label_at s${level}b_$j m1 [expr {$gap - 0.25}] $c0
        label_at s${level}_$j m1 $gap $c3
        foreach y [list $a_y $b_y] { set line_y1 [expr {min($line_y1, $y)}]; set line_y2 [expr {max($line_y2, $y)}] }
    }

    # Run the input lines
    dict for {name x} $lines {
        tree_vline m1 [expr {$x0 + $x}] [expr {$line_y1 - 0.165}] [expr {$line_y2 + 0.165}]
        label_at $name m1 [expr {$x0 + $x}] [expr {[dac_track $first] + 1.05}]
    }
}

proc draw_tree {x0} {
    global tree_dec

    # Place the tree columns: nfet and pfet x, widths, lengths, select lines
    set column2 [list [expr {$x0 + 3.3}] [expr {$x0 + 6.95}] 1.5 2.5 0.45 0.4 \
        [lmap x {1.4 1.9 2.4 2.9} { expr {$x0 + $x} }] [lmap x {9.9 10.4 10.9 11.4} { expr {$x0 + $x} }]]
    set column3 [list [expr {$x0 + 14.2}] [expr {$x0 + 18.85}] 2.5 4.0 0.45 0.4 \
        [lmap x {12.3 12.8 13.3 13.8} { expr {$x0 + $x} }] [lmap x {23.3 23.8 24.3 24.8} { expr {$x0 + $x} }]]
    set column4 [list [expr {$x0 + 29.2}] [expr {$x0 + 33.85}] 2.5 4.0 0.45 0.4 \
        [lmap x {27.3 27.8 28.3 28.8} { expr {$x0 + $x} }] [lmap x {38.3 38.8 39.3 39.8} { expr {$x0 + $x} }]]
    set n3_x [list [expr {$x0 + 26.3}] [expr {$x0 + 25.5}] [expr {$x0 + 25.5}] [expr {$x0 + 26.3}]]
    set gate_rows {30 31 32 33}

    # Place the decoder column, in offsets from x0
    set tree_dec [dict create width 50.6 vss_x 43.7 n_x 44.2 gap_x 46.25 p_x 46.9 vdd_x 49.925 \
        ptap_x 40.975 well_x1 46.6 well_x2 50.35 line_x {41.6 42.1 42.6 43.1}]
    set width [dict get $tree_dec width]
    set gap_x [dict get $tree_dec gap_x]
    set n_x [dict get $tree_dec n_x]

    # Draw the wells and taps of the tree columns
    foreach {ptap ntap well_x1 well_x2 row1 row2} {5.375 6.475 6.1 9.65 0 63 17.275 18.375 18.0 23.05 0 63 32.275 33.375 33.0 38.05 29 34} {
        set y1 [expr {[dac_track $row1] - 0.6}]
        set y2 [expr {[dac_track $row2] + 1.3}]
        rect nwell [expr {$x0 + $well_x1}] $y1 [expr {$x0 + $well_x2}] $y2
        tree_tap p [expr {$x0 + $ptap}] $y1 $y2 -1.7
        tree_tap n [expr {$x0 + $ntap}] [expr {$y1 + 0.2}] [expr {$y2 - 0.2}] -3.3
    }

    # Draw level 2, with n1_k in on metal2 and each n2 joined between the devices
    for {set k 0} {$k < 64} {incr k} {
        set y [dac_track $k]
        tree_switch $column2 $k [expr {$k % 4}]
        rect m2 $x0 [expr {$y - 0.15}] [expr {$x0 + 7.41}] [expr {$y + 0.15}]
        via1_at [expr {$x0 + 3.6}] $y
        via1_at [expr {$x0 + 7.25}] $y
    }
    for {set g 0} {$g < 16} {incr g} {
        set y1 [expr {[dac_track [expr {4 * $g}]] + 0.6}]
        set y2 [expr {[dac_track [expr {4 * $g + 3}]] + 0.86}]
        tree_vline m1 [expr {$x0 + 5.85}] $y1 $y2 0.13
        label_at n2_$g m1 [expr {$x0 + 5.85}] [expr {($y1 + $y2) / 2}]
    }

    # Draw level 3 in the second row of each group, with n2 in on metal2 and n3 out on
    # metal3. n3_1 and n3_2 run inside n3_0 and n3_3, where no stub of these crosses them.
    set n3_span {}
    for {set g 0} {$g < 16} {incr g} {
        set row [expr {4 * $g + 1}]
        set y [dac_track $row]
        set h [expr {$g / 4}]
        tree_switch $column3 $row [expr {$g % 4}] 1
        tree_track [expr {$y + 0.73}] [expr {$x0 + 9.1}] [expr {$x0 + 22.5}]
        via1_at [expr {$x0 + 14.5}] [expr {$y + 0.73}]
        tree_stack_via [expr {$x0 + 22.5}] $y
        rect m3 [expr {$x0 + 22.5}] [expr {$y - 0.2}] [lindex $n3_x $h] [expr {$y + 0.2}]
        dict lappend n3_span $h $y
    }

    # Draw level 4 in the middle rows, with n3 in on metal2 and gate joined between the devices
    for {set h 0} {$h < 4} {incr h} {
        set row [lindex $gate_rows $h]
        set y [expr {[dac_track $row] + 0.73}]
        set x [lindex $n3_x $h]
        tree_switch $column4 $row $h 1
        tree_track $y $x [expr {$x0 + 37.5}] {0 1}
        via1_at [expr {$x0 + 29.5}] $y
        via2_at $x $y
        set ys [concat [dict get $n3_span $h] $y]
        rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        label_at n3_$h m3 $x [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
    }
    set gate_y1 [dac_track [lindex $gate_rows 0]]
    set gate_y2 [dac_track [lindex $gate_rows end]]
    tree_vline m1 [expr {$x0 + 32.75}] [expr {$gate_y1 - 0.13}] [expr {$gate_y2 + 0.13}] 0.13

    # Take gate out on metal3 to the right edge
    set y [dac_track [lindex $gate_rows 1]]
    tree_track $y [expr {$x0 + 37.5}] [expr {$x0 + 40.3}] {1 0}
    via2_at [expr {$x0 + 40.3}] $y
    rect m3 [expr {$x0 + 40.3}] [expr {$y - 0.2}] [expr {$x0 + $width}] [expr {$y + 0.2}]
    label_at gate m3 [expr {$x0 + $width - 0.2}] $y

    # Draw the level 1 decoder straight onto its interface tracks
    set outputs {}
    for {set j 0} {$j < 4} {incr j} {
        lappend outputs [list [dac_track [expr {65 + 2 * $j}]] [dac_track [expr {64 + 2 * $j}]]]
    }
    tree_decoder $x0 1 62 $outputs -1
    foreach {sb_y s_y} [concat {*}$outputs] {
        rect m2 $x0 [expr {$sb_y - 0.15}] [expr {$x0 + $gap_x}] [expr {$sb_y + 0.15}]
        rect m2 $x0 [expr {$s_y - 0.15}] [expr {$x0 + $n_x + 0.35}] [expr {$s_y + 0.15}]
    }

    # Draw the other decoders and their select lines. Level 2 sits low with a slice every
    # 4 rows, because its s2 taps cross level 3 and must miss the n2 taps in rows 4g + 1.
    foreach level {2 3 4} first {8 51 34} step {4 2 2} column [list $column2 $column3 $column4] \
        line_y1 [list [dac_track 0] [dac_track 1] [dac_track 30]] {
        set outputs {}
        for {set j 0} {$j < 4} {incr j} {
            set row [expr {$first + 2 + $step * $j}]
            set sb_y [dac_track $row]
            set s_y [expr {[dac_track [expr {$row + 1}]] + 0.73}]
            lappend outputs [list $sb_y $s_y]
            set n_line [lindex $column 6 $j]
            set p_line [lindex $column 7 $j]
            tree_track $sb_y $p_line [expr {$x0 + $gap_x}] {1 0}
            tree_track $s_y $n_line [expr {$x0 + $n_x + 0.35}] {1 0}
            # Widen the lines' vias over to where a gate contact of the same row would sit, so
            # that no notch is left between the two pads
            rect m1 [expr {$p_line - 0.165}] [expr {$sb_y - 0.16}] [expr {$p_line + 0.165}] [expr {$sb_y + 0.53}]
            rect m1 [expr {$n_line - 0.165}] [expr {$s_y - 0.37}] [expr {$n_line + 0.165}] [expr {$s_y + 0.16}]
            set start [expr {($level == 4 ? [dac_track [expr {30 + $j}]] : $line_y1) + 0.2}]
            set last [expr {[dac_track [lindex {63 61 33} $level-2]] + 0.53}]
            tree_vline m1 $n_line $start [expr {max($s_y + 0.16, $last)}]
            tree_vline m1 $p_line $start [expr {max($sb_y + 0.16, $last)}]
            label_at s${level}_$j m1 $n_line [expr {$start + 0.85}]
            label_at s${level}b_$j m1 $p_line [expr {$start + 0.85}]
        }
        tree_decoder $x0 $level $first $outputs
    }

    # Draw the decoder wells, taps and rails
    dict with tree_dec {}
    set y1 [expr {[dac_track 8] - 0.6}]
    set y2 [expr {[dac_track 71] + 1.3}]
    rect nwell [expr {$x0 + $well_x1}] $y1 [expr {$x0 + $well_x2}] $y2
    tree_tap p [expr {$x0 + $ptap_x}] $y1 $y2 -1.7
    tree_tap n [expr {$x0 + $vdd_x}] [expr {$y1 + 0.2}] [expr {$y2 - 0.2}] -3.3
    tree_vline m1 [expr {$x0 + $vdd_x}] -3.3 [expr {$y2 - 0.2}] 0.2
    rect mcon [expr {$x0 + $vdd_x - 0.085}] [expr {$y1 + 0.5}] [expr {$x0 + $vdd_x + 0.085}] [expr {$y2 - 0.7}]
    tree_vline m1 [expr {$x0 + $vss_x}] -1.7 [expr {$y2 - 0.2}] 0.2
    tree_stack_via [expr {$x0 + $vss_x}] -1.7

    # Run the supply straps
    rect m3 $x0 -2.2 [expr {$x0 + $width}] -1.2
    rect m3 $x0 -3.8 [expr {$x0 + $width}] -2.8
}

# String on the left, tree and decoders on the right
cellname create toltap_dac
load toltap_dac
drc off
set string_edge [draw_string]
set tree_x0 [expr {$string_edge + $dac_gap}]
draw_tree $tree_x0
load toltap_dac

# Bridge the interface tracks and the supply straps
for {set k 0} {$k < 72} {incr k} {
    set y [dac_track $k]
    rect m2 $string_edge [expr {$y - 0.15}] $tree_x0 [expr {$y + 0.15}]
}
foreach strap [list $dac_vss_strap $dac_vdd_strap] net {vss vdd} {
    rect m3 $string_edge [lindex $strap 0] $tree_x0 [lindex $strap 1]
    label_at $net m3 0.5 [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
}

file mkdir [file dirname $gds_out]
gds write $gds_out
puts "toltap_dac: wrote $gds_out"
quit -noprompt
