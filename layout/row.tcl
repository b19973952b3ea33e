source [file join [file dirname [file normalize [info script]]] slice.tcl]

# Row cell on the kit's CoreSite. x is given from the left edge of the first
# diffusion, which sits offset from the cell's edge.
namespace eval row {
    variable pitch 0.48
    variable height 3.78
    variable offset 0.15
    variable width
}

proc row::rect {layer x1 y1 x2 y2} {
    variable offset
    slice::rect $layer [expr {$x1 + $offset}] $y1 [expr {$x2 + $offset}] $y2
}

# poly contact with its poly pad, and Metal1 with the endcaps left and right (h) or above and below (v)
proc row::contact {x y endcaps} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$endcaps eq "h"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# one Via1 cut centred on x y, with the endcaps left and right (h) or above and below (v)
proc row::via {x y endcaps} {
    if {$endcaps eq "h"} {
        lassign {0.145 0.105 0.145 0.10} m1_x m1_y m2_x m2_y
    } else {
        lassign {0.105 0.145 0.10 0.145} m1_x m1_y m2_x m2_y
    }
    rect m1 [expr {$x - $m1_x}] [expr {$y - $m1_y}] [expr {$x + $m1_x}] [expr {$y + $m1_y}]
    rect m2 [expr {$x - $m2_x}] [expr {$y - $m2_y}] [expr {$x + $m2_x}] [expr {$y + $m2_y}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

proc row::begin {cell cell_width} {
    variable pitch
    variable height
    variable width
    set width $cell_width
    if {abs($width / $pitch - round($width / $pitch)) > 1e-6} {
        error "cell width $width is no multiple of $pitch"
    }
    load $cell -silent

    # rails, ties and well as the kit's cells draw them
    slice::rect m1 0 -0.22 $width 0.22
    slice::rect m1 0 [expr {$height - 0.22}] $width [expr {$height + 0.22}]
    slice::rect nwell -0.24 1.75 [expr {$width + 0.24}] [expr {$height + 0.39}]
    slice::rect psd 0 -0.15 $width 0.15
    slice::rect nsd 0 [expr {$height - 0.15}] $width [expr {$height + 0.15}]
    for {set x 0.16} {$x + 0.16 < $width} {set x [expr {$x + $pitch}]} {
        slice::rect psc $x -0.08 [expr {$x + 0.16}] 0.08
        slice::rect nsc $x [expr {$height - 0.08}] [expr {$x + 0.16}] [expr {$height + 0.08}]
    }
}

proc row::finish {} {
    variable width
    variable height
    set job $slice::job
    set cell [dict get $job cell]
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    select top cell
    set out [dict get $job workdir]
    gds datestamp 0
    gds write [file join $out $cell.gds]
    lef write [file join $out $cell.lef] -nomaster
}
