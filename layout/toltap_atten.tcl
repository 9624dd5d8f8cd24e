# Toltap attenuator layout
# Run from the project's root with Magic and the kit's magicrc (make layout).

set schematic spice/toltap_atten.spice
set gds_out build/layout/toltap_atten.gds

# Nets of each device: drain, source and p-well (body). A dummy well has everything on vss.
set devices {
    M1 {drain tap1 source vss  body vss}
    M2 {drain tap2 source tap1 body tap1}
    M3 {drain tap3 source tap2 body tap2}
    M4 {drain vdd  source tap3 body tap3}
}

# Unit counts, width and length of M1 to M4 from the schematic's XMn_k instances
proc read_units {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set counts [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^XMR\s.*\sW=([0-9.]+).*\sL=([0-9.]+)} $line -> width length]} {
            set reset [list $width $length]
            continue
        }
        if {![regexp -nocase {^XM([1-4])_\d+\s} $line -> number]} { continue }
        if {![regexp -nocase {\sW=([0-9.]+)} $line -> width] ||
            ![regexp -nocase {\sL=([0-9.]+)} $line -> length]} {
            error "no W or L in: $line"
        }
        if {[info exists unit] && $unit ne [list $width $length]} {
            error "M$number is not made of the unit device: $line"
        }
        set unit [list $width $length]
        dict incr counts M$number
    }
    foreach name {M1 M2 M3 M4} {
        if {![dict exists $counts $name] || [dict get $counts $name] % 2} {
            error "$name needs an even unit count in $path"
        }
    }
    if {![info exists reset]} { error "no reset switch XMR in $path" }
    return [list $counts {*}$unit {*}$reset]
}

lassign [read_units $schematic] counts unit_w unit_l reset_w reset_l

# Geometry in um. The generator puts a contacted strip of 0.29 um between gates.
set pitch [expr {$unit_l + 0.29}]   ;# finger pitch
set row 1.4                         ;# row pitch, rows mirrored about their shared buses
set half_diff 0.145                 ;# diffusion beyond the outer contact centre
set stripe 1.3                      ;# n-well stripe between p-wells
set dnw_margin 1.5                  ;# deep n-well edge to the p-wells
set ring_in 0.7                     ;# deep n-well edge to the n-tap ring's centre
set bus_w 0.8                       ;# metal3 buses above the array
set bus_pitch 1.6
set buses {tap1 tap2 tap3 vss gate vdd}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Contact from locali to metal1 at a point, with enclosures on both layers
proc mcon_at {x y} {
    rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m1 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Stacked contacts from metal1 to metal3 at a point, narrow enough for lines 0.5 um apart
proc via_stack {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.24}] [expr {$x + 0.16}] [expr {$y + 0.24}]
    }
    rect m3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# P-tap ring of the kit's generator, centred on (x, y), with gw and gh between contact centres
proc tap_ring {x y gw gh} {
    box values [um $x] [um $y] [um $x] [um $y]
    set rules [dict merge $sky130::ruleset [dict create plus_diff_type psd \
        plus_contact_type psc sub_type pwell full_metal 1]]
    sky130::guard_ring $gw $gh $rules
}

# N-tap strip along a centre line, contacts kept 0.3 um from its ends. The generator's guard
# ring drew a p-tap here when asked for an n-tap, so the n-taps are painted directly.
proc ntap_strip {x1 y1 x2 y2} {
    set vertical [expr {$x1 == $x2}]
    set ax [expr {$vertical ? 0.085 : 0}]
    set ay [expr {$vertical ? 0 : 0.085}]
    set cx [expr {$vertical ? 0 : 0.3}]
    set cy [expr {$vertical ? 0.3 : 0}]
    rect nsd [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect nsc [expr {$x1 - $ax + $cx}] [expr {$y1 - $ay + $cy}] [expr {$x2 + $ax - $cx}] [expr {$y2 + $ay - $cy}]
}

# One row of unit fingers from the generator, gate contacts towards the drain bus
proc finger_cell {fingers up} {
    global unit_w unit_l cells
    set key $fingers,$up
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
            w $unit_w l $unit_l nf $fingers m 1 guard 0 topc $up botc [expr {!$up}] viagate 0]
    }
    return [dict get $cells $key]
}
set cells [dict create]

# Shape of a well half of n units: fingers a row, rows, and the half-width of its diffusion
proc well_shape {units rows} {
    global pitch half_diff
    set fingers [expr {int(ceil(double($units) / $rows))}]
    set rows [expr {int(ceil(double($units) / $fingers))}]
    return [list $fingers $rows [expr {$fingers * $pitch / 2.0 + $half_diff}]]
}

# Offsets from a row's centre and from the diffusion's outer edge (half), in um
set bus_hw 0.14      ;# half-width of the metal1 source and drain buses
set sd_line 0.35     ;# source and drain lines
set gb_line 0.85     ;# gate and body lines
set ring_x 1.3       ;# p-tap ring's centre line
set hole_x 1.685     ;# edge of the p-well opening, clear of the ring by 0.3
set ring_y 0.49      ;# p-tap ring's centre line below the lowest bus

# Half-width of a well's p-well opening and its height above its bottom
proc well_size {units rows} {
    global row hole_x ring_y
    lassign [well_shape $units $rows] fingers rows half
    return [list [expr {$half + $hole_x}] [expr {$row * $rows + 2 * ($ring_y + 0.385)}]]
}

# Draw one p-well half centred at x with its bottom at y0. side is 1 with the gate line on the
# left, -1 mirrored. Returns the x of its gate, source, body and drain lines and their tops.
proc draw_well {x y0 side units rows} {
    global row pitch bus_hw sd_line gb_line ring_x ring_y
    lassign [well_shape $units $rows] fingers rows half
    set bus [expr {$row / 2.0}]                 ;# bus centre from a row's centre
    set reach [expr {$bus + $bus_hw}]
    set y [expr {$y0 + 0.385 + $ring_y + $bus}]  ;# centre of the first row
    set top [expr {$y + $row * $rows - $bus}]   ;# centre of the topmost bus
    for {set k 0} {$k < $rows} {incr k} {
        set here [expr {min($fingers, $units - $k * $fingers)}]
        set up [expr {$k % 2 == 0}]
        set dir [expr {$up ? 1 : -1}]
        set yk [expr {$y + $k * $row}]
        set cell [finger_cell $here $up]
        load toltap_atten
        getcell $cell child 0 0 parent [um $x] [um $yk]
        # Drains reach the bus on the gate side, sources the bus on the other side. The
        # generator's contact columns run 0.405 um to one side of the centre and 0.095 to the other.
        for {set i 0} {$i <= $here} {incr i} {
            set cx [expr {$x + $side * ($i - $here / 2.0) * $pitch}]
            if {$i % 2 == 0} {
                rect m1 [expr {$cx - 0.115}] [expr {$yk - 0.405 * $dir}] [expr {$cx + 0.115}] [expr {$yk + $reach * $dir}]
            } else {
                rect m1 [expr {$cx - 0.115}] [expr {$yk - $reach * $dir}] [expr {$cx + 0.115}] [expr {$yk + 0.095 * $dir}]
            }
        }
        # Gate contacts joined on locali out to the gate line
        set far [expr {$x + $side * ($here * $pitch / 2.0 - 0.145)}]
        rect li [expr {$x - $side * ($half + $gb_line + 0.165)}] [expr {$yk + 0.285 * $dir}] $far [expr {$yk + 0.455 * $dir}]
    }
    # Buses between rows: sources below even rows, drains above them
    for {set j 0} {$j <= $rows} {incr j} {
        set yb [expr {$y - $bus + $j * $row}]
        set out [expr {$j % 2 == 0 ? -$side : $side}]
        rect m1 [expr {$x - $out * $half}] [expr {$yb - $bus_hw}] \
            [expr {$x + $out * ($half + $sd_line + 0.15)}] [expr {$yb + $bus_hw}]
    }
    set gate_x [expr {$x - $side * ($half + $gb_line)}]
    set source_x [expr {$x - $side * ($half + $sd_line)}]
    set drain_x [expr {$x + $side * ($half + $sd_line)}]
    set body_x [expr {$x + $side * ($half + $gb_line)}]
    # Gate line on locali, turned up to metal1 at the top bus's height
    rect li [expr {$gate_x - 0.165}] [expr {$y + 0.285}] [expr {$gate_x + 0.165}] [expr {$top + 0.165}]
    mcon_at $gate_x $top
    # Source and drain lines on metal1 join the buses
    rect m1 [expr {$source_x - 0.15}] [expr {$y - $reach}] [expr {$source_x + 0.15}] $top
    rect m1 [expr {$drain_x - 0.15}] [expr {$y + $bus - $bus_hw}] [expr {$drain_x + 0.15}] $top
    # Tap ring of the p-well, with its body line leaving from the top side
    set ring_top [expr {$top + 0.5}]
    set ring_bottom [expr {$y - $bus - $ring_y}]
    tap_ring $x [expr {($ring_top + $ring_bottom) / 2.0}] [expr {2 * ($half + $ring_x)}] \
        [expr {$ring_top - $ring_bottom}]
    mcon_at $body_x $ring_top
    return [list $gate_x $source_x $body_x $drain_x $ring_top]
}

# Wells from the left, each a name and a side. A dummy holds as many units as an M1 half.
set order {}
foreach name {M1 M2 M3 M4} {
    dict set halves $name [expr {[dict get $counts $name] / 2}]
}
dict set halves dummy [dict get $halves M1]
foreach name {dummy M1 M2 M3 M4} { lappend order [list $name 1] }
foreach name {M4 M3 M2 M1 dummy} { lappend order [list $name -1] }

# Rows of the largest half, chosen near a square well; smaller halves use as many rows or fewer
set largest [dict get $halves M4]
set fingers_big [expr {max(1, int(round(sqrt($largest * $row / $pitch))))}]
set rows [expr {int(ceil(double($largest) / $fingers_big))}]

cellname create toltap_atten
load toltap_atten
drc off

# Openings of the p-wells from the left, then the deep n-well and its n-well around them. The
# wells are painted before the taps, because a p-tap that the n-well was painted over and then
# erased from came out as an n-tap.
set x $dnw_margin
set y0 $dnw_margin
set height 0
set stripes {}
set wells {}
foreach entry $order {
    lassign $entry name side
    lassign [well_size [dict get $halves $name] $rows] half_w well_h
    lappend wells [list $name $side [expr {$x + $half_w}]]
    lappend holes [list $x $y0 [expr {$x + 2 * $half_w}] [expr {$y0 + $well_h}]]
    set height [expr {max($height, $well_h)}]
    set x [expr {$x + 2 * $half_w + $stripe}]
    lappend stripes [expr {$x - $stripe / 2.0}]
}
set stripes [lrange $stripes 0 end-1]
set dnw_x2 [expr {$x - $stripe + $dnw_margin}]
set dnw_y2 [expr {$y0 + $height + $dnw_margin}]
rect dnwell 0 0 $dnw_x2 $dnw_y2
rect nwell -0.4 -0.4 [expr {$dnw_x2 + 0.4}] [expr {$dnw_y2 + 0.4}]
foreach hole $holes {
    box values {*}[lmap value $hole { um $value }]
    erase nwell
}

# The well halves
set lines {}
foreach well $wells {
    lassign $well name side centre
    lappend lines [list $name {*}[draw_well $centre $y0 $side [dict get $halves $name] $rows]]
}

# N-tap ring inside the deep n-well's edge, and an n-tap down each stripe
set tap_x1 $ring_in
set tap_y1 $ring_in
set tap_x2 [expr {$dnw_x2 - $ring_in}]
set tap_y2 [expr {$dnw_y2 - $ring_in}]
ntap_strip $tap_x1 $tap_y1 $tap_x2 $tap_y1
ntap_strip $tap_x1 $tap_y2 $tap_x2 $tap_y2
foreach sx [list $tap_x1 {*}$stripes $tap_x2] {
    ntap_strip $sx $tap_y1 $sx $tap_y2
}
mcon_at $tap_x1 $tap_y2

# Metal3 buses above the deep n-well, with the reset switch across them at the right
set bus_y0 [expr {$dnw_y2 + 2.0}]
set reset_x [expr {$dnw_x2 + 3.0}]
set bus_x2 [expr {$reset_x + 2.0}]
set k 0
foreach net $buses {
    set yb [expr {$bus_y0 + $k * $bus_pitch}]
    dict set bus_y $net $yb
    rect m3 -0.4 [expr {$yb - $bus_w / 2}] $bus_x2 [expr {$yb + $bus_w / 2}]
    box values [um 0] [um $yb] [um 0] [um $yb]
    label $net c m3
    incr k
}

# Each well's gate, source, body and drain lines climb to their buses
foreach entry $lines {
    lassign $entry name gate_x source_x body_x drain_x start
    if {$name eq "dummy"} {
        set nets {vss vss vss vss}
    } else {
        set nets [list gate [dict get $devices $name source] [dict get $devices $name body] \
            [dict get $devices $name drain]]
    }
    foreach line_x [list $gate_x $source_x $body_x $drain_x] net $nets {
        set yb [dict get $bus_y $net]
        rect m1 [expr {$line_x - 0.15}] [expr {$start - 0.5}] [expr {$line_x + 0.15}] [expr {$yb + 0.24}]
        via_stack $line_x $yb
    }
}
# The n-well and deep n-well tie to vdd
set yb [dict get $bus_y vdd]
rect m1 [expr {$tap_x1 - 0.15}] $tap_y2 [expr {$tap_x1 + 0.15}] [expr {$yb + 0.24}]
via_stack $tap_x1 $yb

# Reset switch in the substrate: drain on tap3, source and tap ring on vss, gate on rst.
# The generator centres its channel 0.155 um below the origin and its ring 0.63 um beyond the
# channel's ends, with the contact columns 0.145 um beside the gate.
set reset [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $reset_w l $reset_l nf 1 m 1 guard 1 topc 1 botc 0 full_metal 1]
load toltap_atten
set reset_half [expr {$reset_w / 2.0}]
set reset_y [expr {$bus_y0 + ([llength $buses] - 1) * $bus_pitch / 2.0}]
set reset_ring [expr {$reset_y - $reset_half - 0.63}]
set column [expr {$reset_l / 2.0 + 0.145}]
getcell $reset child 0 0 parent [um $reset_x] [um $reset_y]
foreach offset [list -$column $column] net {tap3 vss} bottom [list [expr {$reset_y - $reset_half}] $reset_ring] {
    set line_x [expr {$reset_x + $offset}]
    set yb [dict get $bus_y $net]
    rect m1 [expr {$line_x - 0.115}] [expr {min($yb - 0.24, $bottom)}] [expr {$line_x + 0.115}] \
        [expr {max($yb + 0.24, $reset_y + $reset_half - 0.2)}]
    via_stack $line_x $yb
}
mcon_at [expr {$reset_x + $column}] $reset_ring
set gate_y [expr {$reset_y + $reset_half + 0.005}]
rect m1 [expr {$reset_x - 0.205}] $gate_y [expr {$reset_x + 0.205}] [expr {$gate_y + 0.6}]
box values [um $reset_x] [um [expr {$gate_y + 0.3}]] [um $reset_x] [um [expr {$gate_y + 0.3}]]
label rst c m1

file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
