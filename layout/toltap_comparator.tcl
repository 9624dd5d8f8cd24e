# Toltap comparator layout

set output build/layout/toltap_comparator.gds
puts "toltap_comparator: drawing"

set top_cell toltap_comparator
cellname create $top_cell
load $top_cell
snap internal

# Painting procs in microns
source layout/paint.tcl

# Put a via on a source or drain strip at y
proc sd {name side y} {via1 [sx $name $side] $y}

# Put a via on a gate strap through a pad that runs away from the channel by reach,
# and return the via's y
proc gate {name side {reach 0.38}} {
    set x [lindex $::centre($name) 0]
    set y [gy $name $side]
    if {$side eq "T"} {
        set y1 [expr {$y - 0.115}]
        set y2 [expr {$y1 + $reach}]
        set via [expr {$y2 - 0.19}]
    } else {
        set y2 [expr {$y + 0.115}]
        set y1 [expr {$y2 - $reach}]
        set via [expr {$y1 + 0.19}]
    }
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    via1 $x $via
    return $via
}

# Set the x of the supply trunks and of the columns that cross rows
set vddx 8.6
set vssx 9.5
set outx 7.7
set dx 6.0
set xx 0.9

# Place the bias mirror and the tail in one n-well at vdd
puts "toltap_comparator: bias and tail"
set y1 45.0
foreach {name x} {MT1 -7.0 MT2 -4.2 MB1 -1.4 MB2 1.4 MT3 4.2 MT4 7.0} {
    device $name pfet 4 1.5 $x $y1 0 1
}
rect nwell -8.5 42.3 8.5 48.9
rail n 48.3 -7.9 7.9 [expr {-$vddx - 0.2}] [expr {$vddx + 0.2}]
foreach {name side} {MT1 L MT2 L MB1 L MB2 R MT3 R MT4 R} {tie $name $side 48.3}
set bar [gy MT1 B]
hm1 $bar -7.73 7.73
foreach name {MB1 MB2} side {R L} {vm1 [sx $name $side] $bar [expr {[bottom $name] + 0.2}]}
track 45.0 -6.105 6.105
foreach {name side} {MT1 R MT2 R MT3 L MT4 L} {sd $name $side 45.0}

# Place the input pair, ABBA in two rows, and the cascodes in the tail's n-well
puts "toltap_comparator: input pair and cascodes"
set y2 33.0
set y3 20.5
foreach {name x} {MPA1 -4.2 MPB1 -1.4 MPB2 1.4 MPA2 4.2} {device $name pfet 10 1.5 $x $y2}
foreach {name x} {MPA3 -4.2 MPB3 -1.4 MPB4 1.4 MPA4 4.2} {device $name pfet 10 1.5 $x $y3}
set y4 9.5
foreach {name x} {MCA1 -4.2 MCA2 -1.4 MCB2 1.4 MCB1 4.2} {device $name pfet 4 0.35 $x $y4 0 1}
rect nwell -6.3 7.0 6.3 40.8
rail n 40.0 -5.0 5.0
rail n 13.3 -5.0 5.0

# Join the tail: mirror drains, well taps and pair sources. The pair's drains face each
# other across the gap between units, so that each sees the tail across its own gate only.
column 0 45.0 13.3
foreach y {45.0 36.0 23.5} {via2 0 $y}
stack 0 40.0
stack 0 13.3
foreach y {36.0 23.5} {
    track $y -5.095 5.095
    foreach x {-5.095 -0.505 0.505 5.095} {via1 $x $y}
}

# Route the pair drains to the cascode sources. Both tracks of a row cross the whole
# row, and the two rows swap their order, so that da and db see the same neighbours.
foreach {yd yb} {34.0 32.0 19.5 21.5} {
    track $yd -$dx $dx
    track $yb -$dx $dx
    foreach x {-3.305 3.305} {via1 $x $yd}
    foreach x {-2.295 2.295} {via1 $x $yb}
    via2 -$dx $yd
    via2 $dx $yb
}
column -$dx 34.0 10.5
column $dx 32.0 10.5
via2 -$dx 10.5
via2 $dx 10.5

# Join the facing gate straps of the two rows, inp outside and inn inside.
# No input runs beside a column, because the preamp outputs kick what they couple to and
# the two inputs have unequal source resistances.
set ta [gy MPA1 B]
set tb [gy MPA3 T]
foreach x {-4.2 -1.4 1.4 4.2} {
    rect m1 [expr {$x - 0.73}] [expr {$tb - 0.115}] [expr {$x + 0.73}] [expr {$ta + 0.115}]
}
set yinp 26.4
set yinn 27.1
track $yinp -23.2 4.2
foreach x {-4.2 4.2} {via1 $x $yinp}
track $yinn -1.4 23.2
foreach x {-1.4 1.4} {via1 $x $yinn}

# Wire the cascodes: sources from the pair, drains to the loads, gates on vss
track 10.5 -$dx -1.08
foreach x {-4.52 -1.08} {via1 $x 10.5}
track 10.5 1.08 $dx
foreach x {1.08 4.52} {via1 $x 10.5}
track 8.5 -$outx -1.72
foreach x {-3.88 -1.72} {via1 $x 8.5}
track 8.5 1.72 $outx
foreach x {1.72 3.88} {via1 $x 8.5}
set cg [gy MCA1 B]
hm1 $cg -4.355 4.355
track $cg -$vssx $vssx
foreach x {-2.8 0 2.8} {via1 $x $cg}
foreach x [list -$vssx $vssx] {via2 $x $cg}

# Place the StrongARM, mirrored about x = 0 with the clock device on the axis
puts "toltap_comparator: StrongARM"
set y5 -0.5
device MCK pfet 4 0.35 0 $y5 0 1
device ML1 pfet 8 0.6 -2.4 $y5 1 0
device ML2 pfet 8 0.6 2.4 $y5 1 0
device MKA pfet 2.4 0.6 -4.8 [expr {$y5 + 2.8}] 1 0
device MKB pfet 2.4 0.6 4.8 [expr {$y5 + 2.8}] 1 0
set y6 -7.5
device MX1 pfet 2 0.35 -2.4 $y6 1 0
device MX2 pfet 2 0.35 2.4 $y6 1 0
rect nwell -6.2 -8.8 6.2 5.4
rail n 4.8 -5.5 5.5 [expr {-$vddx - 0.2}] [expr {$vddx + 0.2}]
tie MCK R 4.8

# Connect the latch input and kick canceller gates to the preamp outputs
set og [gy ML1 T]
hm1 $og -5.08 -2.12
hm1 $og 2.12 5.08
track $og -$outx -4.8
track $og 4.8 $outx
via1 -4.8 $og
via1 4.8 $og
foreach x [list -$outx $outx] {
    column $x 52.0 $og
    foreach y [list 52.0 8.5 $og] {via2 $x $y}
}

# Connect the clock device drain to the latch sources
track -1.0 -1.955 1.955
foreach x {-1.955 -0.32 1.955} {via1 $x -1.0}

# Join the kick canceller drains and sources under the gate, on clkb
foreach name {MKA MKB} {
    set x [lindex $centre($name) 0]
    set yb [bottom $name]
    rect m1 [expr {$x - 0.56}] [expr {$yb - 0.23}] [expr {$x + 0.56}] [expr {$yb + 0.1}]
}
set kb [expr {[bottom MKA] - 0.115}]
track $kb -4.8 4.8
foreach x {-4.8 4.8} {via1 $x $kb}
set ckg [gate MCK B]
via2 0 $kb
rect m2 -0.2 [expr {$ckg - 0.2}] 0.2 [expr {$ckg + 0.2}]
via2 0 $ckg

# Drop pa and pb from the latch drains to the cross-coupled sources
foreach name {ML1 ML2} side {L R} lower {MX1 MX2} {
    set x [sx $name $side]
    vm1 $x [expr {[top $lower] - 0.2}] [expr {[bottom $name] + 0.2}]
}

# Cross the PMOS gate wires at two heights. Both gate pads are drawn to the same
# height, so that pa and pb see the same neighbours.
set xbg [gate MX1 T 1.0]
set xag [gate MX2 T]
rect m1 2.27 $xag 2.53 [expr {$xbg + 0.19}]
track $xbg -2.4 $xx
track $xag -$xx 2.4
via2 $xx $xbg
via2 -$xx $xag
track -7.5 -2.08 -$xx
track -7.5 2.08 $xx
via1 -2.08 -7.5
via1 2.08 -7.5
via2 -$xx -7.5
via2 $xx -7.5

# Place the StrongARM NMOS and its resets
set y7 -11.0
set yr [expr {$y7 + 0.35}]
device MN1 nfet 1.5 0.35 -2.4 $y7 0 1
device MN2 nfet 1.5 0.35 2.4 $y7 0 1
device MRPA nfet 0.8 0.35 -4.0 $yr 0 1
device MRXA nfet 0.8 0.35 -0.9 $yr 0 1
device MRXB nfet 0.8 0.35 0.9 $yr 0 1
device MRPB nfet 0.8 0.35 4.0 $yr 0 1

# Join xa and xb from the PMOS drains to the NMOS and reset drains
vm1 -2.08 [expr {[top MN1] - 0.2}] [expr {[bottom MX1] + 0.2}]
vm1 2.08 [expr {[top MN2] - 0.2}] [expr {[bottom MX2] + 0.2}]
set xt [expr {[top MN1] - 0.23}]
rect m1 -2.195 $xt -1.105 [expr {$xt + 0.23}]
rect m1 1.105 $xt 2.195 [expr {$xt + 0.23}]

# Carry pa and pb on to the resets
foreach s {-1 1} {
    set xs [expr {$s * 2.72}]
    set xr [expr {$s * 3.68}]
    set yj -9.415
    vm1 $xs [expr {$yj - 0.115}] [expr {[bottom MX1] + 0.2}]
    vm1 $xr [expr {[top MRPA] - 0.2}] [expr {$yj + 0.115}]
    hm1 $yj [expr {min($xs, $xr) - 0.115}] [expr {max($xs, $xr) + 0.115}]
}

# Tie the NMOS sources to vss
set vy [expr {$yr}]
track $vy -$vssx $vssx
foreach x {-4.32 -2.72 -0.58 0.58 2.72 4.32} {via1 $x $vy}
foreach x [list -$vssx $vssx] {via2 $x $vy}

# Put the reset gates on a clkb track midway between the two cross-coupled gate tracks.
# The gate pads of the inner resets cross both tracks and the NMOS gate pads cross clkb,
# so that the strobe edge couples equally into xa and xb.
set rg 0
foreach name {MRPA MRXA MRXB MRPB} {set rg [gate $name B 1.68]}
foreach x {-0.9 0.9} {rect m1 [expr {$x - 0.13}] -13.5 [expr {$x + 0.13}] $rg}
track $rg -$outx $outx
via2 0 $rg

# Cross the NMOS gate wires
set xag2 [gate MN2 B]
set xbg2 [gate MN1 B 1.58]
rect m1 2.27 [expr {$xbg2 - 0.19}] 2.53 $xag2

# Run clkb down the axis, past both of these tracks so that it crosses each of them
column 0 $kb [expr {$xbg2 - 0.2}]

track $xag2 -$xx 2.4
track $xbg2 -2.4 $xx
via2 -$xx $xag2
via2 $xx $xbg2

# Tap the substrate below the StrongARM
rail p -14.0 -7.0 7.0 [expr {-$vssx - 0.2}] [expr {$vssx + 0.2}]

# Place the strobe inverter, NAND SR latch, output inverters and output driver. The output
# inverters sit next to the axis, away from the strobe inverter, whose edge would couple
# into xa alone.
puts "toltap_comparator: latch and buffers"
set y8 -17.8
set y9 -24.5
foreach {p n x wp wn} {
    MCP MCN -7.2 2.8 1.5
    MQP2 MQN2 -5.6 1.2 1.2
    MQP1 MQN1 -4.0 1.2 1.2
    MIAP MIAN -2.4 2 0.5
    MIBP MIBN 2.4 2 0.5
    MBP1 MBN1 4.0 1.2 1.2
    MBP2 MBN2 5.6 1.2 1.2
    MOP MON 7.2 2 0.8
} {
    device $p pfet $wp 0.2 $x $y8 0 1
    device $n nfet $wn 0.2 $x $y9 1 0
    vm1 $x [gy $n T] [gy $p B]
}
rect nwell -8.0 -19.5 8.5 -14.9
rail n -15.4 -7.4 8.0 [expr {-$vddx - 0.2}] [expr {$vddx + 0.2}]
rail p -26.5 -7.4 8.0 [expr {-$vssx - 0.2}] [expr {$vssx + 0.2}]
foreach {name side} {MCP R MQP2 L MQP1 R MIAP L MIBP R MBP1 L MBP2 R MOP L} {tie $name $side -15.4}
foreach {name side} {MCN R MQN2 L MIAN L MIBN R MBN2 R MON L} {tie $name $side -26.5}

# Join the parallel PMOS drains of q and qb, and the series NMOS middles
set pt [expr {[top MQP1] - 0.23}]
rect m1 -5.47 $pt -4.13 [expr {$pt + 0.23}]
rect m1 4.13 $pt 5.47 [expr {$pt + 0.23}]
set nb [bottom MQN1]
rect m1 -5.47 $nb -4.13 [expr {$nb + 0.23}]
rect m1 4.13 $nb 5.47 [expr {$nb + 0.23}]

# Take a drain sideways off its strip to a riser clear of the gate line
proc drop {name side x y} {
    set xs [sx $name $side]
    set yb [bottom $name]
    rect m1 [expr {min($x, $xs) - 0.115}] $yb [expr {max($x, $xs) + 0.115}] [expr {$yb + 0.23}]
    vm1 $x $y [expr {$yb + 0.23}]
}

proc rise {name side x y} {
    set xs [sx $name $side]
    set yt [top $name]
    rect m1 [expr {min($x, $xs) - 0.115}] [expr {$yt - 0.23}] [expr {max($x, $xs) + 0.115}] $yt
    vm1 $x [expr {$yt - 0.23}] $y
}

lassign {-20.1 -20.7 -21.3 -21.9 -22.5} l1 l2 l3 l4 l5

# Route sa and sb to the NAND gates
drop MIAP R -1.6 $l2
rise MIAN R -1.6 $l2
drop MIBP L 1.6 $l2
rise MIBN L 1.6 $l2
track $l2 -4.0 -1.6
foreach x {-4.0 -1.6} {via1 $x $l2}
track $l2 1.6 4.0
foreach x {1.6 4.0} {via1 $x $l2}

# Route q to the gate on the qb side, and qb to the gate on the q side and the driver
drop MQP2 R -4.8 [expr {$l3 - 0.2}]
rise MQN1 R -3.2 [expr {$l3 + 0.2}]
track $l3 -4.8 5.6
foreach x {-4.8 -3.2 5.6} {via1 $x $l3}
drop MBP2 L 4.8 [expr {$l4 - 0.2}]
rise MBN1 L 3.2 [expr {$l4 + 0.2}]
track $l4 -5.6 7.2
foreach x {-5.6 3.2 4.8 7.2} {via1 $x $l4}

# Route out to the right edge
drop MOP R 8.0 $l1
rise MON R 8.0 $l1
track $l1 8.0 23.2
via1 8.0 $l1

# Run clkb from the strobe inverter up the left side to the resets
drop MCP L -8.0 $l4
rise MCN L -8.0 $l4
track $l4 -8.0 -$outx
via1 -8.0 $l4
via2 -$outx $l4
column -$outx $rg $l4
via2 -$outx $rg

# Mirror the clkb column on the right, so that xa and xb see the same strobe edge
column $outx $rg $l4
via2 $outx $rg

# Take xa and xb down to the output inverters
column -$xx $xbg $l1
column $xx $xbg $l1
foreach y [list $xag -7.5 $xag2 $l1] {via2 -$xx $y}
foreach y [list $xbg -7.5 $xbg2 $l1] {via2 $xx $y}
track $l1 -2.4 -$xx
track $l1 $xx 2.4
via1 -2.4 $l1
via1 2.4 $l1

# Route strobe to the left edge
track $l5 -23.2 -7.2
via1 -7.2 $l5

# Place the loads, four bars a side, and the bias string split over both sides
puts "toltap_comparator: resistors"
set load [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.41 l 102.85 nx 4 guard 1]
set bias [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w 0.69 l 81.7 nx 2 guard 1]
load toltap_comparator
foreach {name cell x} [list RLA $load -14.4 RLB $load 14.4 RBA $bias -21.4 RBB $bias 21.4] {
    area $x 0 $x 0
    getcell $cell child 0 0
    identify $name
}

# Chain each load bar by bar, from its output at the top to vss at the top
foreach s {-1 1} {
    set b1 [expr {$s * 11.565}]
    set b2 [expr {$s * 13.455}]
    set b3 [expr {$s * 15.345}]
    set b4 [expr {$s * 17.235}]
    rect m1 [expr {min($b1, $b2)}] -53.0 [expr {max($b1, $b2)}] -52.0
    rect m1 [expr {min($b2, $b3)}] 52.0 [expr {max($b2, $b3)}] 53.0
    rect m1 [expr {min($b3, $b4)}] -53.0 [expr {max($b3, $b4)}] -52.0
    track 52.0 $b1 [expr {$s * $outx}]
    via1 $b1 52.0
    track 52.9 $b4 [expr {$s * $vssx}]
    via1 $b4 52.9
    via2 [expr {$s * $vssx}] 52.9
}

# Chain the bias string from nbias at the top left to vss at the top right
rect m1 -21.985 -42.5 -20.815 -41.5
rect m1 20.815 -42.5 21.985 -41.5
track $bar -21.985 -7.4
via1 -21.985 $bar
via1 -7.4 $bar
track 41.3 -20.815 20.815
via1 -20.815 41.3
via1 20.815 41.3
track 42.3 $vssx 21.985
via1 21.985 42.3
via2 $vssx 42.3

# Run the supply trunks and tie the rails to them
puts "toltap_comparator: supplies and ports"
foreach s {-1 1} {
    set x [expr {$s * $vddx}]
    column $x 48.3 -15.4
    foreach y {48.3 4.8 -15.4} {stack $x $y}
    set x [expr {$s * $vssx}]
    column $x 52.9 -26.5
    foreach y {-14.0 -26.5} {stack $x $y}
}

# Label the ports on metal at the block edges and trunks
set index 0
foreach {name layer x1 y1 x2 y2} [list \
    vdd m3 [expr {-$vddx - 0.2}] 30.0 [expr {-$vddx + 0.2}] 30.4 \
    vss m3 [expr {-$vssx - 0.2}] 30.0 [expr {-$vssx + 0.2}] 30.4 \
    inp m2 -23.4 [expr {$yinp - 0.15}] -23.0 [expr {$yinp + 0.15}] \
    inn m2 23.0 [expr {$yinn - 0.15}] 23.4 [expr {$yinn + 0.15}] \
    strobe m2 -23.4 [expr {$l5 - 0.15}] -23.0 [expr {$l5 + 0.15}] \
    out m2 23.0 [expr {$l1 - 0.15}] 23.4 [expr {$l1 + 0.15}]] {
    pin $name $layer $x1 $y1 $x2 $y2 [incr index]
}

# Write the GDS
write_layout $output
