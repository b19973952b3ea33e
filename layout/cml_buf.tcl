source [file join [file dirname [file normalize [info script]]] slice.tcl]

slice::run {
    slice::start
    set cell [dict get $slice::job cell]
    set nx [slice::size nx]
    set load_w [slice::size load_w]
    set load_l [slice::size load_l]
    set tail_w [slice::size tail_w]
    set tail_l [slice::size tail_l]

    # columns: Q1, tail resistor, Q2
    set edge 0.24
    set gap 0.40
    lassign [slice::npn_terminal $nx outline] qx1 qy1 qx2 qy2
    set npn_span [expr {$qx2 - $qx1}]
    set tail_span [expr {$tail_w + 0.40}]
    set needed [expr {2 * ($edge + $npn_span + $gap) + $tail_span}]
    set width [slice::snap $needed]
    set edge [expr {$edge + round(($width - $needed) / 2 / 0.005) * 0.005}]
    set q1_x [expr {$edge - $qx1}]
    set tail_x [expr {$edge + $npn_span + $gap + 0.20}]
    set q2_x [expr {$tail_x + $tail_w + 0.20 + $gap - $qx1}]

    # rows: loads hang from VCC, HBTs below them, tail resistor above VEE
    set load_y [expr {$slice::height - $slice::rail - 0.43 - $load_l}]
    set npn_y [expr {$load_y - 0.61 - 0.40 - $qy2}]
    set tail_y [expr {$slice::rail + 0.30 + 0.43}]

    slice::begin $cell $width

    slice::place nx $q1_x $npn_y
    slice::place nx $q2_x $npn_y
    slice::place tail $tail_x $tail_y

    # loads and collectors
    set stretch [expr {1.85 * ($nx - 1)}]
    foreach q_x [list $q1_x $q2_x] name {Y_N Y} index {4 3} {
        set load_x [expr {round(($q_x + $stretch / 2 - $load_w / 2) / 0.005) * 0.005}]
        slice::place load $load_x $load_y
        lassign [slice::shift [slice::rppd_terminal $load_w $load_l top] $load_x $load_y] hx1 hy1 hx2 hy2
        # the load head's Metal1 runs straight into the VCC rail
        slice::rect m1 $hx1 $hy1 $hx2 [expr {$slice::height - $slice::rail}]

        lassign [slice::shift [slice::rppd_terminal $load_w $load_l bottom] $load_x $load_y] bx1 by1 bx2 by2
        lassign [slice::shift [slice::npn_terminal $nx collector] $q_x $npn_y] cx1 cy1 cx2 cy2
        set middle [expr {($cy1 + $cy2) / 2}]
        slice::rect m2 $cx1 $cy1 $cx2 [expr {$cy1 + 0.80}]
        slice::rect m2 [expr {$bx1 - 0.05}] $cy1 [expr {$bx2 + 0.05}] [expr {$by2 + 0.05}]
        slice::rect via1 [expr {$bx1 + 0.01}] [expr {$by1 + 0.05}] [expr {$bx2 - 0.01}] [expr {$by2 - 0.05}]
        slice::rect via1 [expr {$cx1 + 0.05}] [expr {$middle - 0.10}] [expr {$cx2 - 0.05}] [expr {$middle + 0.10}]
        slice::pin $name $index m2 [expr {$bx1 - 0.05}] [expr {$by1 - 1.00}] [expr {$bx2 + 0.05}] [expr {$by2 + 0.05}] output signal
    }

    # bases, taken down to pins above VEE at the inner end of each HBT
    set pin_bottom [expr {$slice::rail + 0.24}]
    foreach q_x [list $q1_x $q2_x] name {A A_N} index {1 2} side {inner_right inner_left} {
        lassign [slice::shift [slice::npn_terminal $nx base] $q_x $npn_y] ax1 ay1 ax2 ay2
        set middle [expr {($ay1 + $ay2) / 2}]
        if {$side eq "inner_right"} {
            set x1 [expr {$ax2 - 0.60}]
            set x2 $ax2
        } else {
            set x1 $ax1
            set x2 [expr {$ax1 + 0.60}]
        }
        slice::rect m2 $x1 $pin_bottom $x2 [expr {$middle + 0.11}]
        slice::rect via1 [expr {$x1 + 0.15}] [expr {$middle - 0.10}] [expr {$x2 - 0.15}] [expr {$middle + 0.10}]
        slice::pin $name $index m2 $x1 $pin_bottom $x2 [expr {$pin_bottom + 1.00}] input signal
    }

    # tail node, joining both emitter bars to the top of the tail resistor
    lassign [slice::shift [slice::npn_terminal $nx emitter] $q1_x $npn_y] ex1 ey1 ex2 ey2
    lassign [slice::shift [slice::npn_terminal $nx emitter] $q2_x $npn_y] fx1 fy1 fx2 fy2
    slice::rect m2 [expr {$ex2 - 0.10}] $ey1 [expr {$fx1 + 0.10}] $ey2
    lassign [slice::shift [slice::rppd_terminal $tail_w $tail_l top] $tail_x $tail_y] tx1 ty1 tx2 ty2
    slice::rect m2 [expr {$tx1 - 0.05}] [expr {min($ey1, $ty1)}] [expr {$tx2 + 0.05}] [expr {max($ey2, $ty2 + 0.05)}]
    slice::rect via1 [expr {$tx1 + 0.01}] [expr {$ty1 + 0.05}] [expr {$tx2 - 0.01}] [expr {$ty2 - 0.05}]

    # tail resistor to VEE through exactly one via region, so that removing it opens the tail
    lassign [slice::shift [slice::rppd_terminal $tail_w $tail_l bottom] $tail_x $tail_y] vx1 vy1 vx2 vy2
    slice::rect m2 [expr {$vx1 - 0.05}] [expr {$slice::rail - 0.10}] [expr {$vx2 + 0.05}] [expr {$vy2 + 0.05}]
    slice::rect via1 [expr {$vx1 + 0.01}] [expr {$vy1 + 0.05}] [expr {$vx2 - 0.01}] [expr {$vy2 - 0.05}]

    slice::finish
}
