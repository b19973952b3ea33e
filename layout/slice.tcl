namespace eval slice {
    variable pitch 0.48
    variable height 18.90
    variable rail 1.80
    variable track 0.50
    variable vbias_y 2.52
    variable vdd_y 16.38
    variable strap 1.44
    variable enclosure 0.05
    variable job
    variable width
    variable cell
    variable last_port 0
}

# job and devices

proc slice::start {} {
    variable job
    if {![info exists ::env(LUTRIM_LAYOUT)]} {
        error "LUTRIM_LAYOUT is not set"
    }
    set job $::env(LUTRIM_LAYOUT)
    gds readonly true
    gds rescale false
    # roles of one size share a device cell
    dict for {role name} [dict get $job names] {
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            continue
        }
        set path [file join [dict get $job devices] $name.gds]
        if {![file readable $path]} {
            error "device $name has no GDS at $path"
        }
        gds read $path
        if {[lsearch -exact [cellname list allcells] $name] < 0} {
            error "reading $path gave no cell $name"
        }
    }
}

proc slice::size {key} {
    variable job
    return [dict get $job sizes $key]
}

proc slice::device {role} {
    variable job
    return [dict get $job names $role]
}

# terminals of the kit PCells, relative to the instance origin

proc slice::npn_terminal {nx terminal} {
    set stretch [expr {1.85 * ($nx - 1)}]
    switch $terminal {
        collector {
            if {$nx > 1} {
                return [list -0.925 1.02 [expr {0.925 + $stretch}] 1.46]
            }
            return [list -0.925 1.01 0.925 1.25]
        }
        base {return [list -0.975 -1.26 [expr {0.975 + $stretch}] -1.02]}
        emitter {return [list -0.925 -0.785 [expr {0.925 + $stretch}] 0.77]}
        outline {return [list -3.35 -3.33 [expr {3.35 + $stretch}] 3.78]}
    }
    error "npn13G2 has no terminal $terminal"
}

proc slice::rppd_terminal {width length terminal} {
    switch $terminal {
        bottom {return [list 0.02 -0.43 [expr {$width - 0.02}] -0.13]}
        top {return [list 0.02 [expr {$length + 0.13}] [expr {$width - 0.02}] [expr {$length + 0.43}]]}
        outline {return [list -0.20 -0.61 [expr {$width + 0.20}] [expr {$length + 0.61}]]}
    }
    error "rppd has no terminal $terminal"
}

proc slice::rsil_terminal {width length terminal} {
    switch $terminal {
        bottom {return [list 0.02 -0.33 [expr {$width - 0.02}] -0.07]}
        top {return [list 0.02 [expr {$length + 0.07}] [expr {$width - 0.02}] [expr {$length + 0.33}]]}
        outline {return [list -0.18 -0.53 [expr {$width + 0.18}] [expr {$length + 0.53}]]}
    }
    error "rsil has no terminal $terminal"
}

# a terminal of a resistor role placed at x, y
proc slice::resistor_terminal {role x y terminal} {
    set kind [lindex [split [device $role] _] 0]
    if {$kind ni {rppd rsil}} {
        error "role $role is no resistor"
    }
    set rectangle [${kind}_terminal [size ${role}_w] [size ${role}_l] $terminal]
    return [shift $rectangle $x $y]
}

proc slice::shift {rectangle dx dy} {
    lassign $rectangle x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# drawing

proc slice::um {value} {
    return [format %.3fum $value]
}

proc slice::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via region with its metal below and above, each grown by the endcap
# enclosure on every side. Magic fills the region with cuts on write.
proc slice::via {layer x1 y1 x2 y2} {
    variable enclosure
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach metal [dict get $metals $layer] {
        rect $metal [expr {$x1 - $enclosure}] [expr {$y1 - $enclosure}] \
            [expr {$x2 + $enclosure}] [expr {$y2 + $enclosure}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

proc slice::place {role x y} {
    select clear
    box 0 0 0 0
    getcell [device $role] child 0 0 parent [um $x] [um $y]
    select clear
}

proc slice::pin {name index layer x1 y1 x2 y2 class use} {
    variable last_port
    set last_port [expr {max($last_port, $index)}]
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

proc slice::snap {value} {
    variable pitch
    return [expr {ceil($value / $pitch - 1e-9) * $pitch}]
}

# the load row hangs from VCC and the HBT row sits under it
proc slice::rows {} {
    variable height
    variable rail
    set load_y [expr {$height - $rail - 0.43 - [size load_l]}]
    lassign [npn_terminal [size nx] outline] - - - qy2
    set npn_y [expr {$load_y - 0.61 - 0.40 - $qy2}]
    return [list $load_y $npn_y]
}

# common blocks of the CML cells

# Metal2 over a collector from its foot up to top, with a via region along it
proc slice::collector {q_x npn_y top {role nx}} {
    lassign [shift [npn_terminal [size $role] collector] $q_x $npn_y] cx1 cy1 cx2 cy2
    set middle [expr {($cy1 + $cy2) / 2}]
    rect m2 $cx1 $cy1 $cx2 $top
    rect via1 [expr {$cx1 + 0.05}] [expr {$middle - 0.10}] [expr {$cx2 - 0.05}] [expr {$middle + 0.10}]
}

# a load over the HBT at q_x, its head run into VCC, its foot joined to the collector and pinned
proc slice::output {q_x name index} {
    variable height
    variable rail
    set load_w [size load_w]
    set load_l [size load_l]
    set stretch [expr {1.85 * ([size nx] - 1)}]
    lassign [rows] load_y npn_y
    set load_x [expr {round(($q_x + $stretch / 2 - $load_w / 2) / 0.005) * 0.005}]
    place load $load_x $load_y
    lassign [resistor_terminal load $load_x $load_y top] hx1 hy1 hx2 hy2
    rect m1 $hx1 $hy1 $hx2 [expr {$height - $rail}]

    lassign [resistor_terminal load $load_x $load_y bottom] bx1 by1 bx2 by2
    lassign [npn_terminal [size nx] collector] - cy1
    set cy1 [expr {$cy1 + $npn_y}]
    rect m2 [expr {$bx1 - 0.05}] $cy1 [expr {$bx2 + 0.05}] [expr {$by2 + 0.05}]
    rect via1 [expr {$bx1 + 0.01}] [expr {$by1 + 0.05}] [expr {$bx2 - 0.01}] [expr {$by2 - 0.05}]
    collector $q_x $npn_y [expr {$cy1 + 0.80}]
    if {$name ne ""} {
        pin $name $index m2 [expr {$bx1 - 0.05}] [expr {$by1 - 1.00}] [expr {$bx2 + 0.05}] [expr {$by2 + 0.05}] output signal
    }
    return [list [expr {$bx1 - 0.05}] $cy1 [expr {$bx2 + 0.05}] [expr {$by2 + 0.05}]]
}

# A base taken down on Metal2 to an input pin just above VEE, at the left or right end of the
# HBT. An empty name leaves the riser without a pin. Returns the riser.
proc slice::base_pin {q_x npn_y name index end {role nx}} {
    variable rail
    lassign [shift [npn_terminal [size $role] base] $q_x $npn_y] ax1 ay1 ax2 ay2
    set middle [expr {($ay1 + $ay2) / 2}]
    if {$end eq "right"} {
        set x1 [expr {$ax2 - 0.60}]
        set x2 $ax2
    } else {
        set x1 $ax1
        set x2 [expr {$ax1 + 0.60}]
    }
    set pin_bottom [expr {$rail + 0.24}]
    rect m2 $x1 $pin_bottom $x2 [expr {$middle + 0.11}]
    rect via1 [expr {$x1 + 0.15}] [expr {$middle - 0.10}] [expr {$x2 - 0.15}] [expr {$middle + 0.10}]
    if {$name ne ""} {
        pin $name $index m2 $x1 $pin_bottom $x2 [expr {$pin_bottom + 1.00}] input signal
    }
    return [list $x1 $pin_bottom $x2 [expr {$middle + 0.11}]]
}

# the emitter bars of two HBTs in a row joined on Metal2
proc slice::emitters {left_x right_x npn_y} {
    set nx [size nx]
    lassign [shift [npn_terminal $nx emitter] $left_x $npn_y] ex1 ey1 ex2 ey2
    lassign [shift [npn_terminal $nx emitter] $right_x $npn_y] fx1 fy1 fx2 fy2
    rect m2 [expr {$ex2 - 0.10}] $ey1 [expr {$fx1 + 0.10}] $ey2
    return [list $ey1 $ey2]
}

# a pair's joined emitters taken on Metal2 to the top of the tail resistor placed at x, y
proc slice::tail {left_x right_x npn_y x y} {
    lassign [emitters $left_x $right_x $npn_y] ey1 ey2
    lassign [resistor_terminal tail $x $y top] tx1 ty1 tx2 ty2
    rect m2 [expr {$tx1 - 0.05}] [expr {min($ey1, $ty1)}] [expr {$tx2 + 0.05}] [expr {max($ey2, $ty2 + 0.05)}]
    rect via1 [expr {$tx1 + 0.01}] [expr {$ty1 + 0.05}] [expr {$tx2 - 0.01}] [expr {$ty2 - 0.05}]
}

# A series chain of count equal resistors of a role side by side from x, joined at the top and
# the bottom in turn by pads of Metal1 and Metal2 that reach that far out from the terminals,
# because the joints carry the whole current sideways. The chain always ends at the bottom of
# the last resistor, so an odd count starts at the top. Returns the pads at the two free ends.
proc slice::chain {role x y count gap reach} {
    set pitch [expr {[size ${role}_w] + $gap}]
    set first [expr {$count % 2 ? "top" : "bottom"}]
    set other [expr {$count % 2 ? "bottom" : "top"}]
    for {set index 0} {$index < $count} {incr index} {
        place $role [expr {$x + $index * $pitch}] $y
    }
    set joints {}
    for {set index 1} {$index < $count} {incr index} {
        lappend joints [expr {$index - 1}] $index [expr {$index % 2 ? $other : $first}]
    }
    lappend joints 0 0 $first [expr {$count - 1}] [expr {$count - 1}] bottom
    set pads {}
    foreach {left right side} $joints {
        lassign [resistor_terminal $role [expr {$x + $left * $pitch}] $y $side] x1 y1 x2 y2
        lassign [resistor_terminal $role [expr {$x + $right * $pitch}] $y $side] - - x2
        if {$side eq "bottom"} {
            set y1 [expr {$y2 - $reach}]
        } else {
            set y2 [expr {$y1 + $reach}]
        }
        via via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        lappend pads [list $x1 $y1 $x2 $y2]
    }
    return [lrange $pads end-1 end]
}

# the clocked latch: D pair, hold pair and clock pair in a row, then the rsil bank of its tail

# wire widths for 1.5 times the tt tail current, about the most it reaches at fh, at 2 mA/um on
# Metal2 and Metal3 (wire, band where a via region lands) and 3 mA/um on Metal1 and Metal2 (reach)
proc slice::tail_wires {} {
    set most [expr {1.5 * [size tail_ma]}]
    set wire [expr {max(0.50, ceil($most / 2 / 0.01) * 0.01)}]
    set reach [expr {max(0.30, ceil($most / 3 / 0.01) * 0.01)}]
    return [list $wire $reach [expr {max($wire, 0.72)}]]
}

# width of a latch slice, and the places of its six HBTs and its rsil bank from the slice's edge
proc slice::latch_plan {} {
    set nx [size nx]
    set count [size tail_rsil_n]
    if {![string is integer -strict $count] || $count < 1} {
        error "tail_rsil_n '$count' is no segment count"
    }
    set edge 0.24
    set gap 0.40
    # rsil keeps its EXTBlock 0.31 um off the pSD of the HBTs (EXTB.c), and the EXTBlock reaches
    # 0.18 um past the poly; 0.20 um between segments keeps their wide joints 0.24 um apart (M2.e)
    set clearance 0.49
    set rsil_gap 0.20
    lassign [npn_terminal $nx outline] qx1 - qx2
    set span [expr {$qx2 - $qx1}]
    set bank [expr {$count * [size tail_rsil_w] + ($count - 1) * $rsil_gap}]
    set row [expr {6 * $span + 5 * $gap}]
    set needed [expr {$edge + $row + $clearance + $bank + 0.18 + $edge}]
    set width [snap $needed]
    set edge [expr {$edge + round(($width - $needed) / 2 / 0.005) * 0.005}]
    set columns {}
    for {set column 0} {$column < 6} {incr column} {
        lappend columns [expr {$edge - $qx1 + $column * ($span + $gap)}]
    }
    return [dict create width $width columns $columns count $count rsil_gap $rsil_gap \
        rsil_x [expr {$edge + $row + $clearance}]]
}

# A latch slice from x. Columns: Q1 and Q2 (D pair, loads above), Q3 and Q4 (hold pair),
# Q5 and Q6 (clock pair), then the rsil bank. pins gives the index of each terminal (D, D_N,
# CK, CK_N, Q, Q_N) that becomes a pin of the same name. hold names the output that each hold
# base (Q3, Q4) is wired to. Returns the input risers, the output wires and the wiring levels.
proc slice::latch {x pins hold} {
    variable rail
    variable height
    set plan [latch_plan]
    set nx [size nx]
    set count [dict get $plan count]
    set rsil_l [size tail_rsil_l]
    lassign [tail_wires] wire reach band
    set half [expr {$wire / 2}]
    lassign [npn_terminal $nx outline] - qy1
    set stretch [expr {1.85 * ($nx - 1)}]
    foreach name {q1 q2 q3 q4 q5 q6} column [dict get $plan columns] {
        set ${name}_x [expr {$x + $column}]
        set ${name}_middle [expr {$x + $column + $stretch / 2}]
    }
    set rsil_x [expr {$x + [dict get $plan rsil_x]}]

    # rows: loads hang from VCC, HBTs below them, tail rppd under Q6, rsil above VEE
    lassign [rows] load_y npn_y
    set tail_w [size tail_w]
    set tail_l [size tail_l]
    set tail_y [expr {$npn_y + $qy1 - 0.40 - 0.61 - $tail_l}]
    # the lowest joints keep 0.28 um off the VEE rail (M2.e)
    set rsil_y [expr {$rail + 0.35 + $reach}]
    if {$rsil_y + $rsil_l + 0.07 + $reach > $height - $rail - 0.30} {
        error "$count rsil segments of $rsil_l um do not fit between the rails"
    }
    # the tail rppd stays 0.30 um clear of the CK_N riser
    set tail_x [expr {max($q6_middle - $tail_w / 2, $q6_x - 0.045)}]
    set tail_x [expr {round($tail_x / 0.005) * 0.005}]

    foreach name {q1 q2 q3 q4 q5 q6} {
        place nx [set ${name}_x] $npn_y
    }
    place tail $tail_x $tail_y
    lassign [chain tail_rsil $rsil_x $rsil_y $count [dict get $plan rsil_gap] $reach] start end

    # inputs and outputs, unlabelled where pins leaves them out
    foreach terminal {D D_N CK CK_N Q Q_N} {
        if {[dict exists $pins $terminal]} {
            dict set labels $terminal [list $terminal [dict get $pins $terminal]]
        } else {
            dict set labels $terminal {{} {}}
        }
    }
    foreach terminal {Q_N Q} name {q1 q2} {
        dict set outputs $terminal [output [set ${name}_x] {*}[dict get $labels $terminal]]
    }
    foreach terminal {D D_N CK CK_N} name {q1 q2 q5 q6} side {right left right left} {
        dict set inputs $terminal [base_pin [set ${name}_x] $npn_y {*}[dict get $labels $terminal] $side]
    }

    # levels: emitters, HOLD below them, the Q_N bus and the Q bus above the collectors
    lassign [npn_terminal $nx emitter] - ey1 - ey2
    set ey1 [expr {$npn_y + $ey1}]
    set ey2 [expr {$npn_y + $ey2}]
    set emitter_y [expr {($ey1 + $ey2) / 2}]
    set hold_y2 [expr {$ey1 - 0.40}]
    set hold_y1 [expr {$hold_y2 - $wire}]
    lassign [npn_terminal $nx collector] - - - collector_top
    set low_y1 [expr {$npn_y + $collector_top + 0.35}]
    set low_y2 [expr {$low_y1 + $band}]
    set high_y1 [expr {$low_y2 + 0.40}]
    set high_y2 [expr {$high_y1 + $wire}]

    # UPPER: Q1 and Q2 emitters on Metal3 at their own height to a riser beside Q5, then its collector
    emitters $q1_x $q2_x $npn_y
    set upper_x [expr {($q1_x + $stretch + $q2_x) / 2}]
    via via2 [expr {$upper_x - $half + 0.05}] [expr {$emitter_y - $half + 0.05}] \
        [expr {$upper_x + $half - 0.05}] [expr {$emitter_y + $half - 0.05}]
    set riser_x2 [expr {$q5_x - 0.925 - 0.40}]
    set riser_x1 [expr {$riser_x2 - $wire}]
    via via2 [expr {$riser_x1 + 0.05}] [expr {$emitter_y - $half + 0.05}] \
        [expr {$riser_x2 - 0.05}] [expr {$emitter_y + $half - 0.05}]
    rect m3 [expr {$upper_x - $half}] [expr {$emitter_y - $half}] $riser_x2 [expr {$emitter_y + $half}]
    rect m2 $riser_x1 [expr {$emitter_y - $half}] $riser_x2 $low_y2
    collector $q5_x $npn_y $low_y2
    rect m2 $riser_x1 $low_y1 [expr {$q5_middle + $half}] $low_y2

    # HOLD: Q3 and Q4 emitters down beside Q3, on Metal3 below the emitters, up beside Q6 and over
    # to its collector
    emitters $q3_x $q4_x $npn_y
    set hold_x [expr {($q3_x + $stretch + $q4_x) / 2}]
    set climb_x [expr {($q5_x + $stretch + $q6_x) / 2}]
    rect m2 [expr {$hold_x - $half}] $hold_y1 [expr {$hold_x + $half}] $ey2
    via via2 [expr {$hold_x - $half + 0.05}] [expr {$hold_y1 + 0.05}] \
        [expr {$hold_x + $half - 0.05}] [expr {$hold_y2 - 0.05}]
    rect m3 [expr {$hold_x - $half}] $hold_y1 [expr {$climb_x + $half}] $hold_y2
    rect m3 [expr {$climb_x - $half}] $hold_y1 [expr {$climb_x + $half}] $low_y2
    rect m3 [expr {$climb_x - $half}] $low_y1 [expr {$q6_middle + $half}] $low_y2
    collector $q6_x $npn_y $low_y2
    via via2 [expr {$q6_middle - $half + 0.05}] [expr {$low_y1 + 0.05}] \
        [expr {$q6_middle + $half - 0.05}] [expr {$low_y2 - 0.05}]

    # hold bases on Metal1 risers outside the pair, Q3 left and Q4 right
    lassign [npn_terminal $nx base] bx1 by1 bx2 by2
    set by1 [expr {$npn_y + $by1}]
    set by2 [expr {$npn_y + $by2}]
    set risers [dict create \
        Q3 [list [expr {$q3_x - 1.425}] [expr {$q3_x + $bx1 + 0.10}]] \
        Q4 [list [expr {$q4_x + $stretch + 1.425}] [expr {$q4_x + $bx2 - 0.10}]]]

    # Q_N: foot of its load, collector of Q3, on a Metal3 bus past the Q4 riser
    set bus_x2 [expr {[lindex [dict get $risers Q4] 0] + 0.25}]
    lassign [dict get $outputs Q_N] ox1 - ox2
    via via2 [expr {$ox1 + 0.05}] [expr {$low_y1 + 0.05}] [expr {$ox2 - 0.05}] [expr {$low_y2 - 0.05}]
    rect m3 $ox1 $low_y1 $bus_x2 $low_y2
    collector $q3_x $npn_y $low_y2
    via via2 [expr {$q3_middle - $half + 0.05}] [expr {$low_y1 + 0.05}] \
        [expr {$q3_middle + $half - 0.05}] [expr {$low_y2 - 0.05}]

    # Q: foot of its load, collector of Q4, on a Metal2 bus over the Q_N bus
    rect m2 $q2_middle $high_y1 $bus_x2 $high_y2
    collector $q4_x $npn_y $high_y2

    set buses [dict create Q [list [expr {($high_y1 + $high_y2) / 2}] via1] \
        Q_N [list [expr {($low_y1 + $low_y2) / 2}] {via1 via2}]]
    foreach {device output} $hold {
        lassign [dict get $risers $device] riser_x base_x
        lassign [dict get $buses $output] landing layers
        rect m1 [expr {min($riser_x, $base_x) - 0.15}] $by1 [expr {max($riser_x, $base_x) + 0.15}] $by2
        rect m1 [expr {$riser_x - 0.15}] $by1 [expr {$riser_x + 0.15}] [expr {$landing + 0.15}]
        foreach layer $layers {
            via $layer [expr {$riser_x - 0.15}] [expr {$landing - 0.15}] \
                [expr {$riser_x + 0.15}] [expr {$landing + 0.15}]
        }
    }

    # TAIL: clock pair emitters to the tail rppd
    tail $q5_x $q6_x $npn_y $tail_x $tail_y

    # TAIL_1: foot of the tail rppd to the start of the rsil chain, on Metal1 and Metal2
    lassign [resistor_terminal tail $tail_x $tail_y bottom] tx1 ty1 tx2 ty2
    via via1 [expr {$tx1 + 0.05}] [expr {$ty1 + 0.05}] [expr {$tx2 - 0.05}] [expr {$ty2 - 0.05}]
    lassign $start sx1 sy1 sx2 sy2
    if {$count % 2 == 0} {
        foreach layer {m1 m2} {
            rect $layer $tx1 $sy1 $tx2 $ty2
            rect $layer $tx1 $sy1 $sx2 $sy2
        }
    } else {
        # the chain starts at the top, so TAIL_1 rises between Q6 and the rsil
        set rise_x2 [expr {$rsil_x + 0.02 - 0.30}]
        set rise_x1 [expr {$rise_x2 - max($reach, 0.50)}]
        set low [expr {$ty2 - $reach}]
        foreach layer {m1 m2} {
            rect $layer $tx1 $low $rise_x2 $ty2
            rect $layer $rise_x1 $low $rise_x2 $sy2
            rect $layer $rise_x1 $sy1 $sx2 $sy2
        }
    }

    # end of the chain into the VEE rail
    lassign $end vx1 vy1 vx2 vy2
    foreach layer {m1 m2} {
        rect $layer $vx1 [expr {$rail - 0.10}] $vx2 $vy2
    }

    return [dict create width [dict get $plan width] inputs $inputs outputs $outputs \
        bus_y $low_y2 hold_y $hold_y1]
}

# rails, tap, tracks and straps

# a VCC and a VEE strap on the vertical routing grid, either side of middle
proc slice::strap_pair {middle} {
    variable pitch
    set vcc_x [expr {floor(($middle - 0.96) / $pitch + 1e-9) * $pitch}]
    set vee_x [expr {ceil(($middle + 0.96) / $pitch - 1e-9) * $pitch}]
    return [list $vcc_x $vee_x]
}

# middles places one strap pair about each of its values, by default the cell's middle
proc slice::begin {name cell_width {middles {}}} {
    variable pitch
    variable height
    variable rail
    variable track
    variable vbias_y
    variable vdd_y
    variable strap
    variable width
    variable cell
    set cell $name
    set width $cell_width
    if {abs($width / $pitch - round($width / $pitch)) > 1e-6} {
        error "cell width $width is no multiple of $pitch"
    }
    load $cell -silent
    set top [expr {$height - $rail}]

    foreach {y1 y2} [list 0 $rail $top $height] {
        rect m1 0 $y1 $width $y2
        rect m2 0 $y1 $width $y2
        rect via1 0.15 [expr {$y1 + 0.05}] [expr {$width - 0.15}] [expr {$y2 - 0.05}]
    }

    # substrate tie under VEE
    rect psd 0.30 0.30 [expr {$width - 0.30}] 1.50
    rect psc 0.40 0.60 [expr {$width - 0.40}] 1.20

    foreach y [list $vbias_y $vdd_y] {
        rect m3 0 [expr {$y - $track / 2}] $width [expr {$y + $track / 2}]
    }

    # VCC and VEE straps on Metal4
    if {[llength $middles] == 0} {
        set middles [list [expr {$width / 2}]]
    }
    variable straps {}
    foreach middle $middles {
        lassign [strap_pair $middle] vcc_x vee_x
        foreach {x y1 y2} [list $vcc_x $top $height $vee_x 0 $rail] {
            set x1 [expr {$x - $strap / 2}]
            set x2 [expr {$x + $strap / 2}]
            rect m4 $x1 0 $x2 $height
            via via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.10}] [expr {$x2 - 0.05}] [expr {$y2 - 0.10}]
            via via3 [expr {$x1 + 0.05}] [expr {$y1 + 0.10}] [expr {$x2 - 0.05}] [expr {$y2 - 0.10}]
        }
        lappend straps $vcc_x $vee_x
    }
}

proc slice::finish {} {
    variable job
    variable width
    variable height
    variable rail
    variable track
    variable vbias_y
    variable vdd_y
    variable strap
    variable straps
    variable cell
    variable last_port
    lassign $straps vcc_x vee_x
    set top [expr {$height - $rail}]

    # supplies and tracks follow the signal ports
    set next $last_port
    pin VCC [incr next] m2 0 $top $width $height inout power
    pin VEE [incr next] m2 0 0 $width $rail inout ground
    pin VBIAS [incr next] m3 0 [expr {$vbias_y - $track / 2}] $width [expr {$vbias_y + $track / 2}] input signal
    pin VDD [incr next] m3 0 [expr {$vdd_y - $track / 2}] $width [expr {$vdd_y + $track / 2}] inout power

    property LEFclass BLOCK
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    select top cell
    set out [dict get $job workdir]
    gds datestamp 0
    gds write [file join $out $cell.gds]
    lef write [file join $out $cell.lef]
}

# arrays of abutted parts

# size, and the Metal2 rectangle and direction of every signal pin in LEF order, of a part
proc slice::lef_part {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path has no SIZE"
    }
    set pins {}
    foreach {-> name body} [regexp -all -inline {\n\s*PIN (\S+)\n(.*?)\n\s*END \1(?=\n)} $text] {
        if {$name in {VCC VEE VBIAS VDD}} {
            continue
        }
        if {![regexp {DIRECTION (INPUT|OUTPUT) ;} $body -> direction]} {
            error "$path: pin $name is neither input nor output"
        }
        if {![regexp {LAYER Metal2 ;\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $body -> x1 y1 x2 y2]} {
            error "$path: pin $name has no Metal2 rectangle"
        }
        lappend pins [list $name [string tolower $direction] $x1 $y1 $x2 $y2]
    }
    if {[llength $pins] == 0} {
        error "$path has no signal pin"
    }
    return [dict create width $width height $height pins $pins]
}

# The parts side by side from the left, each part's signal pins labelled again in the top
# cell with the part's place in the row (A2, A2_N), then the supplies over the whole row.
proc slice::array {} {
    variable job
    variable height
    variable rail
    variable vbias_y
    variable vdd_y
    variable track
    if {![info exists ::env(LUTRIM_LAYOUT)]} {
        error "LUTRIM_LAYOUT is not set"
    }
    set job $::env(LUTRIM_LAYOUT)
    set cell [dict get $job cell]
    set parts [dict get $job parts]

    gds readonly true
    gds rescale false
    foreach part [lsort -unique $parts] {
        gds read [file join [dict get $job gds] $part.gds]
        dict set views $part [lef_part [file join [dict get $job lef] $part.lef]]
    }

    load $cell -silent
    set x 0.0
    set index 0
    set port 0
    foreach part $parts {
        incr index
        set view [dict get $views $part]
        if {abs([dict get $view height] - $height) > 1e-6} {
            error "$part is [dict get $view height] um high, not $height"
        }
        select clear
        box 0 0 0 0
        getcell $part child 0 0 parent [um $x] 0
        select clear

        foreach pin [dict get $view pins] {
            lassign $pin name class x1 y1 x2 y2
            set x1 [expr {$x1 + $x}]
            set x2 [expr {$x2 + $x}]
            rect m2 $x1 $y1 $x2 $y2
            if {[string match *_N $name]} {
                set label [string range $name 0 end-2]${index}_N
            } else {
                set label $name$index
            }
            pin $label [incr port] m2 $x1 $y1 $x2 $y2 $class signal
        }
        set x [expr {$x + [dict get $view width]}]
    }
    set width $x
    set top [expr {$height - $rail}]
    set low [expr {$vbias_y - $track / 2}]
    set high [expr {$vdd_y - $track / 2}]

    # rails and tracks over the whole row
    rect m2 0 $top $width $height
    rect m2 0 0 $width $rail
    rect m3 0 $low $width [expr {$low + $track}]
    rect m3 0 $high $width [expr {$high + $track}]
    pin VCC [incr port] m2 0 $top $width $height inout power
    pin VEE [incr port] m2 0 0 $width $rail inout ground
    pin VBIAS [incr port] m3 0 $low $width [expr {$low + $track}] input signal
    pin VDD [incr port] m3 0 $high $width [expr {$high + $track}] inout power

    property LEFclass BLOCK
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    select top cell
    gds datestamp 0
    gds write [file join [dict get $job workdir] $cell.gds]
    lef write [file join [dict get $job workdir] $cell.lef]
}

proc slice::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts "lutrim layout error: $message"
        exit 1
    }
    quit -noprompt
}
