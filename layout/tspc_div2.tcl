source [file join [file dirname [file normalize [info script]]] row.tcl]

# tspc_dff_1's stages and output without its clock buffer, so the drawing keeps
# tspc_dff's coordinates and the cell's edge moves 0.96 um to the right of them
set row::offset -0.81

slice::run {
    slice::start
    set cell [dict get $slice::job cell]
    row::begin $cell 6.24

    # The wiring below is drawn around these sizes, so another version needs its own.
    set drawn {
        mn3 {0.42 0.13} mn4 {0.74 0.13} mn5 {0.74 0.13} mn6 {0.74 0.13}
        mn7 {0.74 0.13} mn8 {0.42 0.13} mp3 {0.84 0.13} mp4 {0.84 0.13}
        mp5 {0.42 0.13} mp6 {0.84 0.13} mp7 {0.64 0.13} mp8 {0.15 0.13}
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
        mn3 1.87 mn5 3.02 mn4 3.53 mn6 4.73 mn7 5.24 mn8 6.09
    } {
        slice::place $role [expr {$x + $row::offset}] 0.48
    }
    foreach {role x} {
        mp4 1.87 mp3 2.38 mp5 3.53 mp6 5.24 mp7 6.09
    } {
        slice::place $role [expr {$x + $row::offset}] [expr {3.28 - [lindex [dict get $drawn $role] 0]}]
    }
    slice::place mp8 [expr {4.04 + $row::offset}] 2.92

    # shared supply diffusion
    row::rect ndiff 2.68 0.48 3.02 0.90
    row::rect ndiff 6.05 0.48 6.09 0.90
    row::rect pdiff 3.19 2.86 3.53 3.28
    row::rect pdiff 6.05 2.64 6.09 3.28

    # supplies
    foreach {x1 x2} {2.45 3.25 5.82 6.32} {
        row::rect m1 $x1 0 $x2 0.90
    }
    foreach {x1 x2 y} {2.96 3.76 2.86 4.51 5.01 2.86 5.82 6.32 2.44} {
        row::rect m1 $x1 $y $x2 $row::height
    }

    # CLK, a Metal1 pin wide enough to cover the Metal2 track 0.48 um from the cell's edge
    row::rect m1 1.21 1.22 1.59 2.16
    row::via 1.51 2.115 v

    # first stage: QB on MP3 and MN3, CLK on MP4
    row::rect m1 1.94 0.90 2.10 2.44
    row::rect poly 2.21 0.98 2.34 1.31
    row::rect poly 2.21 1.01 2.45 1.31
    row::contact 2.45 1.16 h
    row::rect poly 2.21 1.30 2.85 1.43
    row::rect poly 2.72 1.30 2.85 2.36
    row::rect m1 2.28 1.08 2.91 1.355
    row::rect poly 2.21 1.98 2.34 2.36
    row::rect poly 2.21 1.98 2.38 2.28
    row::contact 2.38 2.13 v
    row::via 2.385 2.115 v
    row::rect m1 2.28 1.875 2.515 2.26

    # second stage: CLK on MN5 and MP5, X on MN4
    row::rect poly 3.36 1.30 3.49 1.68
    row::contact 3.48 1.53 h
    row::via 3.48 1.53 h
    row::rect m1 3.335 1.40 3.70 1.70
    row::rect m1 2.10 1.535 3.155 1.695
    row::rect m1 2.995 1.535 3.155 2.09
    row::rect m1 2.995 1.93 3.90 2.09
    row::rect poly 3.87 1.30 4.00 2.16
    row::rect poly 3.82 1.86 4.00 2.16
    row::contact 3.82 2.01 v
    row::rect poly 3.87 2.35 4.00 2.78
    row::rect poly 3.82 2.35 4.00 2.65
    row::contact 3.82 2.50 v
    row::via 3.825 2.50 v
    row::rect m1 3.60 2.32 3.93 2.68
    row::rect m1 4.11 1.22 4.27 2.86
    row::via 4.19 3.00 v

    # third stage and output
    row::rect m1 5.24 0.48 5.54 0.90
    row::rect m1 5.31 1.40 5.47 2.44
    row::rect poly 5.07 0.98 5.20 1.73
    row::rect poly 5.025 1.43 5.20 1.73
    row::contact 5.025 1.58 v
    row::via 5.025 1.58 v
    row::rect m1 4.84 1.435 5.13 1.78
    row::rect poly 5.58 0.98 5.71 2.36
    row::rect poly 5.58 1.78 5.86 2.08
    row::contact 5.86 1.93 v
    row::via 5.86 1.93 v
    row::rect m1 5.65 1.785 5.965 2.20
    row::rect m1 5.31 1.40 6.44 1.56
    row::rect poly 6.43 0.98 6.56 2.56
    row::rect poly 6.31 1.33 6.56 1.63
    row::contact 6.31 1.48 h
    row::rect m1 6.67 0.90 6.88 2.64
    row::rect m1 6.42 1.98 6.88 2.22

    # keeper gate
    row::rect poly 4.41 1.95 4.54 2.92
    row::contact 4.54 2.10 v
    row::rect m1 4.46 2.02 5.47 2.18

    # CLK and Y on Metal2
    row::rect m2 1.41 2.015 5.135 2.215
    row::rect m2 3.38 1.385 3.58 2.215
    row::rect m2 3.725 2.015 3.925 2.645
    row::rect m2 4.925 1.435 5.125 2.215
    row::rect m2 4.09 2.90 5.96 3.10
    row::rect m2 5.76 1.785 5.96 3.10

    # QB on Metal2 under the CLK track, from MN6's drain to the first stage and to the
    # output inverter's gate, because MN6's wide diffusion leaves no room for Metal1 there
    row::via 4.88 0.95 v
    row::via 6.25 1.48 v
    row::via 2.60 1.2175 h
    row::rect m2 6.15 0.85 6.35 1.625
    row::rect m2 2.455 0.85 2.745 1.3175
    row::rect m2 2.455 0.85 6.35 1.05

    # Q covers the Metal2 track 5.76 um from the cell's edge, so that a router can drop a Via1 on it
    slice::pin Q 1 m1 [expr {6.42 + $row::offset}] 1.98 [expr {6.88 + $row::offset}] 2.22 output signal
    slice::pin CLK 2 m1 [expr {1.21 + $row::offset}] 1.22 [expr {1.59 + $row::offset}] 2.16 input signal
    slice::pin VDD 3 m1 0 [expr {$row::height - 0.22}] $row::width [expr {$row::height + 0.22}] inout power
    slice::pin VSS 4 m1 0 -0.22 $row::width 0.22 inout ground

    row::finish
}
