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

# Draw a tap rail of diffusion, contacts, local interconnect and metal 1
proc rail {kind y x1 x2 {m1left {}} {m1right {}}} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    if {$m1left eq {}} {set m1left $x1}
    if {$m1right eq {}} {set m1right $x2}
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.05}] [expr {$y - 0.1}] [expr {$x2 - 0.05}] [expr {$y + 0.1}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $m1left [expr {$y - 0.145}] $m1right [expr {$y + 0.145}]
}

# Place one generated device with its channel centred on (x, y) in the cell top_cell. The
# generator centres the cell on its bounding box, so a gate contact on one end only moves the
# channel.
proc device {name type w l x y {top 1} {bottom 1}} {
    global strip half strap centre
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf 1 guard 0 topc $top botc $bottom]
    load $::top_cell
    set shift [expr {($type eq "pfet" ? 0.18 : 0.155) * ($bottom - $top)}]
    area $x [expr {$y - $shift}] $x [expr {$y - $shift}]
    getcell $cell child 0 0
    identify $name
    set strip($name) [expr {$l / 2.0 + 0.145}]
    set half($name) [expr {$w / 2.0}]
    set strap($name) [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}]
    set centre($name) [list $x $y]
}

# Find the x of a source or drain strip, L or R
proc sx {name side} {
    global strip centre
    set x [lindex $centre($name) 0]
    if {$side eq "L"} {return [expr {$x - $strip($name)}]}
    return [expr {$x + $strip($name)}]
}

proc top {name} {global half centre; expr {[lindex $centre($name) 1] + $half($name)}}
proc bottom {name} {global half centre; expr {[lindex $centre($name) 1] - $half($name)}}

# Find the y of a gate strap, top (T) or bottom (B)
proc gy {name side} {
    global strap centre
    set y [lindex $centre($name) 1]
    if {$side eq "T"} {return [expr {$y + $strap($name)}]}
    return [expr {$y - $strap($name)}]
}

# Extend a strip to y
proc tie {name side y} {
    set x [sx $name $side]
    if {$y > [top $name]} {
        vm1 $x [expr {[top $name] - 0.2}] $y
    } else {
        vm1 $x $y [expr {[bottom $name] + 0.2}]
    }
}

# Label a port on a box of metal and number it
proc pin {name layer x1 y1 x2 y2 index} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Write the top cell's GDS and leave Magic
proc write_layout {output} {
    load $::top_cell
    select top cell
    file mkdir [file dirname $output]
    gds write $output
    puts "$::top_cell: wrote $output"
    quit -noprompt
}
