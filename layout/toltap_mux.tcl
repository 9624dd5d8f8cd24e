# Toltap level mux layout

set output build/layout/toltap_mux.gds
puts "toltap_mux: drawing"

set top_cell toltap_mux
cellname create $top_cell
load $top_cell
snap internal

# Painting procs in microns
source layout/paint.tcl

# Put a via on a gate strap at y through a pad that runs away from the channel
proc gate {name side y} {
    set x [lindex $::centre($name) 0]
    set strap [gy $name $side]
    if {$side eq "T"} {
        rect m1 [expr {$x - 0.13}] [expr {$strap - 0.115}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$strap + 0.115}]
    }
    via1 $x $y
}

# Set the rows, the switch columns and the heights of the tracks
set yn 0.0
set yp 3.4
set xs 0.75
set xi 3.2
set riser 2.4
set column72 4.0
set left -2.2
set right 4.6
lassign {1.1 1.7 2.3} ytaps ylevel yout
lassign {-1.1 -1.55 4.545 5.0} select_bottom inverse_bottom inverse_top select_top
set vddy 5.5
set vssy -2.1

# Place the switches mirrored about x = 0, level strips facing each other. The two
# switches are the same devices in mirror image, so that the charge each injects into
# the level at a select edge matches the other's.
puts "toltap_mux: switches"
device XN24 nfet 1.5 0.4 -$xs $yn 0 1
device XN72 nfet 1.5 0.4 $xs $yn 0 1
device XP24 pfet 1.5 0.4 -$xs $yp 1 0
device XP72 pfet 1.5 0.4 $xs $yp 1 0

# Place the select inverter beside the level 72 switch
puts "toltap_mux: select inverter"
device XIN nfet 0.75 0.17 $xi $yn 1 0
device XIP pfet 1.5 0.17 $xi $yp 0 1

# Paint the n-well, then the tap rails
rect nwell -1.8 2.2 4.3 6.1
rail n $vddy -1.5 3.9
rail p $vssy -1.5 3.9

# Join each switch's strips across the gap, level inside and the taps outside
foreach {nfet pfet} {XN24 XP24 XN72 XP72} {
    foreach side {L R} {vm1 [sx $nfet $side] [expr {[top $nfet] - 0.2}] [expr {[bottom $pfet] + 0.2}]}
}

# Join the level strips and take the level out to the left edge on a short metal 2 track
rect m1 [expr {[sx XN24 R] - 0.115}] [expr {$ylevel - 0.16}] [expr {[sx XN72 L] + 0.115}] [expr {$ylevel + 0.16}]
via1 0 $ylevel
track $ylevel $left 0

# Take the taps out to their own edges
via1 [sx XN24 L] $ytaps
track $ytaps $left [sx XN24 L]
via1 [sx XN72 R] $ytaps
track $ytaps [sx XN72 R] $right

# Tie the inverter sources to the rails
tie XIN R $vssy
tie XIP R $vddy

# Join the inverter drains on a riser clear of the gate line
set yb [bottom XIP]
rect m1 [expr {$riser - 0.115}] $yb [expr {[sx XIP L] + 0.115}] [expr {$yb + 0.23}]
set yt [top XIN]
rect m1 [expr {$riser - 0.115}] [expr {$yt - 0.23}] [expr {[sx XIN L] + 0.115}] $yt
vm1 $riser [expr {$yt - 0.23}] [expr {$yb + 0.23}]
stack $riser $yout

# Join the inverter gates and bring sel72 in from its column
vm1 $xi [gy XIN T] [gy XIP B]
via1 $xi $ylevel
track $ylevel $xi $column72
via2 $column72 $ylevel

# Route the switch gates: sel72 to XN72 and XP24, sel72n to XN24 and XP72
puts "toltap_mux: select wiring"
gate XN72 B $select_bottom
gate XN24 B $inverse_bottom
gate XP72 T $inverse_top
gate XP24 T $select_top
track $select_bottom $xs $column72
track $inverse_bottom -$xs $riser
track $inverse_top $xs $riser
track $select_top -$xs $column72
column $riser $inverse_bottom $inverse_top
foreach y [list $inverse_bottom $inverse_top] {via2 $riser $y}
column $column72 $select_bottom $select_top
foreach y [list $select_bottom $select_top] {via2 $column72 $y}

# Label the ports on metal
puts "toltap_mux: ports"
set index 0
foreach {name layer x1 y1 x2 y2} [list \
    vdd m1 -1.5 [expr {$vddy - 0.145}] -1.1 [expr {$vddy + 0.145}] \
    vss m1 -1.5 [expr {$vssy - 0.145}] -1.1 [expr {$vssy + 0.145}] \
    lvl24 m2 [expr {$left - 0.2}] [expr {$ytaps - 0.15}] [expr {$left + 0.2}] [expr {$ytaps + 0.15}] \
    lvl72 m2 [expr {$right - 0.2}] [expr {$ytaps - 0.15}] [expr {$right + 0.2}] [expr {$ytaps + 0.15}] \
    sel72 m3 [expr {$column72 - 0.2}] 2.8 [expr {$column72 + 0.2}] 3.2 \
    level m2 [expr {$left - 0.2}] [expr {$ylevel - 0.15}] [expr {$left + 0.2}] [expr {$ylevel + 0.15}]] {
    pin $name $layer $x1 $y1 $x2 $y2 [incr index]
}

# Write the GDS
write_layout $output
