source [file join [file dirname [file normalize [info script]]] slice.tcl]

slice::run {
    slice::start
    set cell [dict get $slice::job cell]
    set nx [slice::size nx]
    set tail_w [slice::size tail_w]
    set rsil_w [slice::size tail_rsil_w]
    set rsil_l [slice::size tail_rsil_l]
    set count [slice::size tail_rsil_n]
    if {![string is integer -strict $count] || $count < 1} {
        error "tail_rsil_n '$count' is no segment count"
    }

    # Wires that carry the tail current are sized for 1.5 times its tt value, about the most
    # it reaches at fh, at 2 mA/um on Metal2 and Metal3 and 3 mA/um on Metal1 and Metal2 together.
    set most [expr {1.5 * [slice::size tail_ma]}]
    set wire [expr {max(0.50, ceil($most / 2 / 0.01) * 0.01)}]
    set reach [expr {max(0.30, ceil($most / 3 / 0.01) * 0.01)}]
    set band [expr {max($wire, 0.72)}]

    # columns: Q1, Q2, Q5, Q3, Q4, then the rsil segments
    set edge 0.24
    set gap 0.40
    # rsil keeps its EXTBlock 0.31 um off any pSD (EXTB.c), and the EXTBlock reaches 0.18 um
    # past the poly; 0.20 um between segments keeps their wide joints 0.24 um apart (M2.e)
    set clearance 0.49
    set rsil_gap 0.20
    lassign [slice::npn_terminal $nx outline] qx1 qy1 qx2 qy2
    set npn_span [expr {$qx2 - $qx1}]
    set stretch [expr {1.85 * ($nx - 1)}]
    set bank [expr {$count * $rsil_w + ($count - 1) * $rsil_gap}]
    set row [expr {5 * $npn_span + 4 * $gap}]
    set needed [expr {$edge + $row + $clearance + $bank + 0.18 + $edge}]
    set width [slice::snap $needed]
    set edge [expr {$edge + round(($width - $needed) / 2 / 0.005) * 0.005}]
    foreach name {q1 q2 q5 q3 q4} column {0 1 2 3 4} {
        set ${name}_x [expr {$edge - $qx1 + $column * ($npn_span + $gap)}]
    }
    set rsil_x [expr {$edge + $row + $clearance}]

    # rows: loads hang from VCC, HBTs below them, tail rppd under Q4, rsil above VEE
    lassign [slice::rows] load_y npn_y
    set tail_l [slice::size tail_l]
    set tail_y [expr {$npn_y + $qy1 - 0.40 - 0.61 - $tail_l}]
    # the lowest joints keep 0.28 um off the VEE rail (M2.e)
    set rsil_y [expr {$slice::rail + 0.35 + $reach}]
    if {$rsil_y + $rsil_l + 0.07 + $reach > $slice::height - $slice::rail - 0.30} {
        error "$count rsil segments of $rsil_l um do not fit between the rails"
    }

    # the tail rppd stays 0.30 um clear of the B_N riser
    set tail_x [expr {max($q4_x + $stretch / 2 - $tail_w / 2, $q4_x - 0.045)}]
    set tail_x [expr {round($tail_x / 0.005) * 0.005}]

    slice::begin $cell $width

    foreach name {q1 q2 q5 q3 q4} {
        slice::place nx [set ${name}_x] $npn_y
    }
    slice::place tail $tail_x $tail_y
    lassign [slice::chain tail_rsil $rsil_x $rsil_y $count $rsil_gap $reach] start end

    slice::output $q1_x Y_N 6
    slice::output $q2_x Y 5

    slice::base_pin $q1_x $npn_y A 1 right
    slice::base_pin $q2_x $npn_y A_N 2 left
    slice::base_pin $q3_x $npn_y B 3 right
    slice::base_pin $q4_x $npn_y B_N 4 left

    # levels above the collectors: UPPER on Metal3, then Y and CASCODE on Metal2
    lassign [slice::npn_terminal $nx collector] - - - collector_top
    set upper_y1 [expr {$npn_y + $collector_top + 0.35}]
    set upper_y2 [expr {$upper_y1 + $band}]
    set across_y1 [expr {$upper_y2 + 0.40}]
    set across_y2 [expr {$across_y1 + $wire}]
    foreach name {q1 q2 q5 q3 q4} {
        set ${name}_middle [expr {[set ${name}_x] + $stretch / 2}]
    }
    set half [expr {$wire / 2}]

    # UPPER: Q1 and Q2 emitters, taken up beside Q2 and over Q5 to the collector of Q3
    lassign [slice::emitters $q1_x $q2_x $npn_y] ey1 ey2
    lassign [slice::shift [slice::npn_terminal $nx emitter] $q2_x $npn_y] - - ex2
    set upper_x [expr {($q2_x + $stretch + $q5_x) / 2}]
    slice::rect m2 [expr {$ex2 - 0.10}] $ey1 [expr {$upper_x + $half}] $ey2
    slice::rect m2 [expr {$upper_x - $half}] $ey1 [expr {$upper_x + $half}] $upper_y2
    slice::collector $q3_x $npn_y $upper_y2
    foreach x [list $upper_x $q3_middle] {
        slice::via via2 [expr {$x - $half + 0.05}] [expr {$upper_y1 + 0.05}] \
            [expr {$x + $half - 0.05}] [expr {$upper_y2 - 0.05}]
    }
    slice::rect m3 [expr {$upper_x - $half}] $upper_y1 [expr {$q3_middle + $half}] $upper_y2

    # Y: collector of Q5 to the foot of its load over Q2
    slice::collector $q5_x $npn_y $across_y2
    slice::rect m2 $q2_middle $across_y1 $q5_middle $across_y2

    # CASCODE: emitter of Q5, taken up beside Q3 and over it to the collector of Q4
    lassign [slice::shift [slice::npn_terminal $nx emitter] $q5_x $npn_y] - - fx2
    set cascode_x [expr {($q5_x + $stretch + $q3_x) / 2}]
    slice::rect m2 [expr {$fx2 - 0.10}] $ey1 [expr {$cascode_x + $half}] $ey2
    slice::rect m2 [expr {$cascode_x - $half}] $ey1 [expr {$cascode_x + $half}] $across_y2
    slice::collector $q4_x $npn_y $across_y2
    slice::rect m2 [expr {$cascode_x - $half}] $across_y1 [expr {$q4_middle + $half}] $across_y2

    # base of Q5 to VCC on Metal1, left of its collector
    lassign [slice::shift [slice::npn_terminal $nx base] $q5_x $npn_y] bx1 by1 bx2 by2
    set riser_x [expr {$bx1 - 0.625}]
    slice::rect m1 $riser_x $by1 [expr {$bx1 + 0.10}] $by2
    slice::rect m1 $riser_x $by1 [expr {$riser_x + 0.40}] [expr {$slice::height - $slice::rail}]

    # TAIL: lower emitters to the tail rppd
    slice::tail $q3_x $q4_x $npn_y $tail_x $tail_y

    # TAIL_1: foot of the tail rppd to the start of the rsil chain, on Metal1 and Metal2
    lassign [slice::resistor_terminal tail $tail_x $tail_y bottom] tx1 ty1 tx2 ty2
    slice::via via1 [expr {$tx1 + 0.05}] [expr {$ty1 + 0.05}] [expr {$tx2 - 0.05}] [expr {$ty2 - 0.05}]
    lassign $start sx1 sy1 sx2 sy2
    if {$count % 2 == 0} {
        foreach layer {m1 m2} {
            slice::rect $layer $tx1 $sy1 $tx2 $ty2
            slice::rect $layer $tx1 $sy1 $sx2 $sy2
        }
    } else {
        # the chain starts at the top, so TAIL_1 rises between Q4 and the rsil
        set rise_x2 [expr {$rsil_x + 0.02 - 0.30}]
        set rise_x1 [expr {$rise_x2 - max($reach, 0.50)}]
        set low [expr {$ty2 - $reach}]
        foreach layer {m1 m2} {
            slice::rect $layer $tx1 $low $rise_x2 $ty2
            slice::rect $layer $rise_x1 $low $rise_x2 $sy2
            slice::rect $layer $rise_x1 $sy1 $sx2 $sy2
        }
    }

    # end of the chain into the VEE rail
    lassign $end vx1 vy1 vx2 vy2
    foreach layer {m1 m2} {
        slice::rect $layer $vx1 [expr {$slice::rail - 0.10}] $vx2 $vy2
    }

    slice::finish
}
