# Toltap layout painting procs

# Set the box and paint, in microns
proc area {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Stack vias from metal 1 to metal 3 on a metal 2 pad
proc stack {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
    via2 $x $y
}

proc hm1 {y x1 x2} {rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]}
proc vm1 {x y1 y2} {rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2}

# Draw metal 2 tracks along x and metal 3 columns along y, 0.2 um past their ends
proc track {y x1 x2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect m2 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
}

proc column {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}
