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

slice::run {
    slice::start
    set cell [dict get $slice::job cell]
    row::begin $cell 6.72

    # The wiring below is drawn around these sizes, so another version needs its own.
    set drawn {
        mn1 {0.42 0.13} mn2 {0.74 0.13} mn3 {0.42 0.13} mn4 {0.74 0.13}
        mn5 {0.74 0.13} mn6 {0.42 0.13} mn7 {0.42 0.13} mn8 {0.74 0.13}
        mp1 {0.64 0.13} mp2 {1.12 0.13} mp3 {0.84 0.13} mp4 {0.84 0.13}
        mp5 {0.42 0.13} mp6 {0.84 0.13} mp7 {1.12 0.13}
    }
    dict for {role size} $drawn {
        foreach wanted $size given [slice::size $role] {
            if {$given != $wanted} {
                error "$role is [slice::size $role], but the layout is drawn for $size"
            }
        }
    }

    # nMOS above VSS, pMOS hung from VDD; a role and its diffusion's left edge
    foreach {role x} {
        mn1 0 mn2 0.85 mn3 1.87 mn5 2.72 mn4 3.23 mn6 4.25 mn7 4.76 mn8 5.61
    } {
        slice::place $role [expr {$x + $row::offset}] 0.48
    }
    foreach {role x} {
        mp1 0 mp2 0.85 mp4 1.87 mp3 2.38 mp5 3.23 mp6 4.76 mp7 5.61
    } {
        slice::place $role [expr {$x + $row::offset}] [expr {3.28 - [lindex [dict get $drawn $role] 0]}]
    }

    # Neighbours that share a supply are 0.04 um apart, so that their contacts keep
    # their spacing, and the gap is filled with diffusion.
    row::rect ndiff 0.81 0.48 0.85 0.90
    row::rect ndiff 2.68 0.48 2.72 0.90
    row::rect ndiff 5.57 0.48 5.61 0.90
    row::rect pdiff 0.81 2.64 0.85 3.28
    row::rect pdiff 3.19 2.86 3.23 3.28
    row::rect pdiff 5.57 2.44 5.61 3.28

    # supplies
    foreach {x1 x2} {0.58 1.08 2.45 2.95 5.34 5.84} {
        row::rect m1 $x1 0 $x2 0.90
    }
    foreach {x1 x2 y} {0.58 1.08 2.64 2.96 3.46 2.86 5.34 5.84 2.44} {
        row::rect m1 $x1 $y $x2 $row::height
    }

    # clock buffer
    row::rect poly 0.34 0.98 0.47 2.56
    row::rect poly 0.34 1.13 0.62 1.43
    row::contact 0.62 1.28 v
    row::rect m1 0.48 1.08 0.74 1.44
    row::rect m1 0.07 0.90 0.23 2.64
    row::rect m1 0.48 1.40 1.225 1.62
    row::rect m1 0.07 1.80 1.22 1.96
    row::rect poly 1.19 1.30 1.32 2.08
    row::rect poly 1.09 1.73 1.32 2.03
    row::contact 1.09 1.88 h
    row::rect m1 1.43 1.22 1.59 2.16
    row::via 1.51 2.115 v

    # first stage: D, and ck on MP4
    row::rect m1 1.94 0.90 2.10 2.44
    row::rect poly 2.21 0.98 2.34 1.31
    row::rect poly 2.21 1.01 2.45 1.31
    row::contact 2.45 1.16 h
    row::rect poly 2.21 1.30 2.85 1.43
    row::rect poly 2.72 1.30 2.85 2.36
    row::rect m1 2.28 1.08 2.61 1.355
    row::rect poly 2.21 1.98 2.34 2.36
    row::rect poly 2.21 1.98 2.38 2.28
    row::contact 2.38 2.13 v
    row::via 2.385 2.115 v
    row::rect m1 2.28 1.875 2.515 2.26

    # second stage: ck on MN5 and MP5, X on MN4
    row::rect poly 3.06 1.30 3.19 1.68
    row::contact 3.18 1.53 h
    row::via 3.18 1.53 h
    row::rect m1 3.035 1.40 3.40 1.70
    row::rect m1 2.10 1.535 2.855 1.695
    row::rect m1 2.695 1.535 2.855 2.09
    row::rect m1 2.695 1.93 3.60 2.09
    row::rect poly 3.57 1.30 3.70 2.16
    row::rect poly 3.52 1.86 3.70 2.16
    row::contact 3.52 2.01 v
    row::rect poly 3.57 2.35 3.70 2.78
    row::rect poly 3.52 2.35 3.70 2.65
    row::contact 3.52 2.50 v
    row::via 3.525 2.50 v
    row::rect m1 3.30 2.32 3.63 2.68
    row::rect m1 3.81 1.22 3.97 2.86
    row::via 3.89 3.00 v

    # third stage and output
    row::rect m1 4.76 0.48 5.06 0.90
    row::rect m1 4.32 0.90 4.48 1.24
    row::rect m1 4.32 1.08 4.99 1.24
    row::rect m1 4.83 1.08 4.99 2.44
    row::rect poly 4.59 0.98 4.72 1.73
    row::rect poly 4.545 1.43 4.72 1.73
    row::contact 4.545 1.58 v
    row::via 4.545 1.58 v
    row::rect m1 4.36 1.435 4.65 1.78
    row::rect poly 5.10 0.98 5.23 2.36
    row::rect poly 5.10 1.78 5.38 2.08
    row::contact 5.38 1.93 v
    row::via 5.38 1.93 v
    row::rect m1 5.17 1.785 5.485 2.20
    row::rect m1 4.83 1.40 5.96 1.56
    row::rect poly 5.95 1.30 6.08 2.08
    row::rect poly 5.83 1.33 6.08 1.63
    row::contact 5.83 1.48 h
    row::rect m1 6.19 1.22 6.40 2.16

    # ck and Y on Metal2
    row::rect m2 1.41 2.015 4.655 2.215
    row::rect m2 3.08 1.385 3.28 2.215
    row::rect m2 3.425 2.015 3.625 2.645
    row::rect m2 4.445 1.435 4.645 2.215
    row::rect m2 3.79 2.90 5.48 3.10
    row::rect m2 5.28 1.785 5.48 3.10

    # pins
    slice::pin Q 1 m1 [expr {6.19 + $row::offset}] 1.22 [expr {6.40 + $row::offset}] 2.16 output signal
    slice::pin CLK 2 m1 [expr {0.48 + $row::offset}] 1.40 [expr {1.225 + $row::offset}] 1.62 input signal
    slice::pin D 3 m1 [expr {2.28 + $row::offset}] 1.08 [expr {2.61 + $row::offset}] 1.355 input signal
    slice::pin VDD 4 m1 0 [expr {$row::height - 0.22}] $row::width [expr {$row::height + 0.22}] inout power
    slice::pin VSS 5 m1 0 -0.22 $row::width 0.22 inout ground

    row::finish
}
