source [file join [file dirname [file normalize [info script]]] slice.tcl]

slice::run {
    slice::start
    set cell [dict get $slice::job cell]
    set nx [slice::size nx]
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
    lassign [slice::rows] load_y npn_y
    set tail_y [expr {$slice::rail + 0.30 + 0.43}]

    slice::begin $cell $width

    slice::place nx $q1_x $npn_y
    slice::place nx $q2_x $npn_y
    slice::place tail $tail_x $tail_y

    slice::output $q1_x Y_N 4
    slice::output $q2_x Y 3

    # bases, taken down to pins above VEE at the inner end of each HBT
    slice::base_pin $q1_x $npn_y A 1 right
    slice::base_pin $q2_x $npn_y A_N 2 left

    slice::tail $q1_x $q2_x $npn_y $tail_x $tail_y

    # tail resistor to VEE through exactly one via region, so that removing it opens the tail
    lassign [slice::shift [slice::rppd_terminal $tail_w $tail_l bottom] $tail_x $tail_y] vx1 vy1 vx2 vy2
    slice::rect m2 [expr {$vx1 - 0.05}] [expr {$slice::rail - 0.10}] [expr {$vx2 + 0.05}] [expr {$vy2 + 0.05}]
    slice::rect via1 [expr {$vx1 + 0.01}] [expr {$vy1 + 0.05}] [expr {$vx2 - 0.01}] [expr {$vy2 - 0.05}]

    slice::finish
}
