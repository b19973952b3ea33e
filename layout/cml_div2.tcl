source [file join [file dirname [file normalize [info script]]] slice.tcl]

slice::run {
    slice::start
    set cell [dict get $slice::job cell]
    set rail $slice::rail
    set height $slice::height

    # hold pair bases, each on the output that its partner's collector drives
    set hold {Q3 Q Q4 Q_N}

    # follower slice columns: RF1, QF1, QF2, RF2
    set follower_nx [slice::size follower_nx]
    set follower_w [slice::size follower_w]
    set follower_l [slice::size follower_l]
    set edge 0.24
    set gap 0.40
    lassign [slice::npn_terminal $follower_nx outline] qx1 - qx2
    set span [expr {$qx2 - $qx1}]
    set stretch [expr {1.85 * ($follower_nx - 1)}]
    set needed [expr {2 * $edge + 2 * ($follower_w + 0.40) + 3 * $gap + 2 * $span}]
    set follower_width [slice::snap $needed]
    set edge [expr {$edge + round(($follower_width - $needed) / 2 / 0.005) * 0.005}]
    set rf1_x [expr {$edge + 0.20}]
    set qf1_x [expr {$rf1_x + $follower_w + 0.20 + $gap - $qx1}]
    set qf2_x [expr {$qf1_x + $span + $gap}]
    set rf2_x [expr {$qf2_x + $qx2 + $gap + 0.20}]
    set rf_y [expr {$rail + 0.30 + 0.43}]
    lassign [slice::rows] - npn_y

    # The pull-down rppd is rated at 1.2 mA for each um of width, so a wire as wide as the
    # pull-down carries its current at 2 mA/um.
    set follower_wire [expr {max(0.50, $follower_w)}]

    # master and slave latch slices to the right
    set latch_width [dict get [slice::latch_plan] width]
    set master_x $follower_width
    set slave_x [expr {$follower_width + $latch_width}]
    set width [expr {$follower_width + 2 * $latch_width}]

    slice::begin $cell $width [list [expr {$follower_width / 2}] \
        [expr {$master_x + $latch_width / 2}] [expr {$slave_x + $latch_width / 2}]]

    set master [slice::latch $master_x {} $hold]
    set slave [slice::latch $slave_x {Q 3 Q_N 4} $hold]

    # The clock tracks run on Metal3 between the VBIAS track and the latches' lowest Metal3,
    # 3.00 um apart, and the four nets between the latches run on Metal5 at least 3.5 um apart
    # with each complementary pair far apart, because their coupling sets the toggle rate.
    set low [dict create CKL 4.30 CKL_N 7.30]
    set highest [expr {min([dict get $master hold_y], [dict get $slave hold_y]) - 0.30}]
    if {[dict get $low CKL_N] + 0.40 > $highest} {
        error "the clock tracks reach above the latches' Metal3 at $highest um"
    }
    set output_y [expr {[dict get $master bus_y] + 0.50}]
    set high [dict create Q_N 5.75 M 10.30 Q $output_y M_N 17.30]

    # clock followers, collectors on VCC, emitters on a lane outside the pair down to a track
    foreach q_x [list $qf1_x $qf2_x] rf_x [list $rf1_x $rf2_x] name {CK CK_N} index {1 2} \
            side {right left} net {CKL CKL_N} {
        slice::place follower_nx $q_x $npn_y
        slice::place follower $rf_x $rf_y
        slice::collector $q_x $npn_y [expr {$height - $rail}] follower_nx
        slice::base_pin $q_x $npn_y $name $index $side follower_nx

        lassign [slice::shift [slice::npn_terminal $follower_nx emitter] $q_x $npn_y] ex1 ey1 ex2 ey2
        lassign [slice::resistor_terminal follower $rf_x $rf_y top] tx1 ty1 tx2 ty2
        set pad_y2 [expr {max($ty2 + 0.05, $ty1 - 0.05 + $follower_wire)}]
        if {$side eq "right"} {
            set lane_x2 [expr {$ex1 - 0.40}]
            set lane_x1 [expr {$lane_x2 - $follower_wire}]
            slice::rect m2 $lane_x1 $ey1 [expr {$ex1 + 0.10}] $ey2
            slice::rect m2 [expr {$tx1 - 0.05}] [expr {$ty1 - 0.05}] $lane_x2 $pad_y2
        } else {
            set lane_x1 [expr {$ex2 + 0.40}]
            set lane_x2 [expr {$lane_x1 + $follower_wire}]
            slice::rect m2 [expr {$ex2 - 0.10}] $ey1 $lane_x2 $ey2
            slice::rect m2 $lane_x1 [expr {$ty1 - 0.05}] [expr {$tx2 + 0.05}] $pad_y2
        }
        slice::rect via1 [expr {$tx1 + 0.01}] [expr {$ty1 + 0.05}] [expr {$tx2 - 0.01}] [expr {$ty2 - 0.05}]
        set track_y [dict get $low $net]
        slice::rect m2 $lane_x1 $track_y $lane_x2 [expr {max($ey2, $pad_y2)}]
        dict lappend risers $net [expr {($lane_x1 + $lane_x2) / 2}]

        # pull-down into the VEE rail
        lassign [slice::resistor_terminal follower $rf_x $rf_y bottom] vx1 vy1 vx2 vy2
        slice::rect m2 [expr {$vx1 - 0.05}] [expr {$rail - 0.10}] [expr {$vx2 + 0.05}] [expr {$vy2 + 0.05}]
        slice::rect via1 [expr {$vx1 + 0.01}] [expr {$vy1 + 0.05}] [expr {$vx2 - 0.01}] [expr {$vy2 - 0.05}]
    }

    # clock inputs of the latches
    foreach latch [list $master $slave] connections {{CK CKL_N CK_N CKL} {CK CKL CK_N CKL_N}} {
        foreach {terminal net} $connections {
            lassign [dict get $latch inputs $terminal] x1 - x2
            dict lappend risers $net [expr {($x1 + $x2) / 2}]
        }
    }

    # clock tracks from end to end, with a via region on each riser
    foreach net {CKL CKL_N} {
        set y [dict get $low $net]
        set places [dict get $risers $net]
        slice::rect m3 [expr {[tcl::mathfunc::min {*}$places] - 0.20}] $y \
            [expr {[tcl::mathfunc::max {*}$places] + 0.20}] [expr {$y + 0.40}]
        foreach x $places {
            slice::via via2 [expr {$x - 0.15}] [expr {$y + 0.05}] [expr {$x + 0.15}] [expr {$y + 0.35}]
        }
    }

    # Each data net lands on the top of a base riser and on a load foot at output_y, climbs to
    # Metal4 there and on Metal4 to its own Metal5 track. Q_N lands lower on its riser, at its
    # track height.
    foreach latch [list $master $slave] connections {
        {inputs {D Q_N D_N Q} outputs {Q M Q_N M_N}}
        {inputs {D M D_N M_N} outputs {Q Q Q_N Q_N}}
    } {
        foreach {terminal net} [dict get $connections inputs] {
            lassign [dict get $latch inputs $terminal] x1 - x2 y2
            set y [expr {$net eq "Q_N" ? [dict get $high $net] : $y2 - 0.30}]
            dict lappend ends $net [list [expr {($x1 + $x2) / 2}] $y]
        }
        foreach {terminal net} [dict get $connections outputs] {
            lassign [dict get $latch outputs $terminal] x1 - x2
            dict lappend ends $net [list [expr {($x1 + $x2) / 2}] $output_y]
        }
    }

    dict for {net places} $ends {
        set track_y [dict get $high $net]
        set xs {}
        foreach place $places {
            lassign $place x y
            lappend xs $x
            foreach layer {via2 via3} {
                slice::via $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            }
            if {abs($y - $track_y) > 1e-6} {
                slice::rect m4 [expr {$x - 0.20}] [expr {min($y, $track_y) - 0.20}] \
                    [expr {$x + 0.20}] [expr {max($y, $track_y) + 0.20}]
            }
            slice::via via4 [expr {$x - 0.15}] [expr {$track_y - 0.15}] [expr {$x + 0.15}] [expr {$track_y + 0.15}]
        }
        slice::rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.20}] [expr {$track_y - 0.20}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.20}] [expr {$track_y + 0.20}]
    }

    slice::finish
}
