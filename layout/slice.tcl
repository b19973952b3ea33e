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
proc slice::collector {q_x npn_y top} {
    lassign [shift [npn_terminal [size nx] collector] $q_x $npn_y] cx1 cy1 cx2 cy2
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
    pin $name $index m2 [expr {$bx1 - 0.05}] [expr {$by1 - 1.00}] [expr {$bx2 + 0.05}] [expr {$by2 + 0.05}] output signal
}

# a base taken down on Metal2 to an input pin just above VEE, at the left or right end of the HBT
proc slice::base_pin {q_x npn_y name index end} {
    variable rail
    lassign [shift [npn_terminal [size nx] base] $q_x $npn_y] ax1 ay1 ax2 ay2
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
    pin $name $index m2 $x1 $pin_bottom $x2 [expr {$pin_bottom + 1.00}] input signal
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

# rails, tap, tracks and straps

proc slice::begin {name cell_width} {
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

    # one VCC and one VEE strap on Metal4, on the vertical routing grid
    set middle [expr {$width / 2}]
    set vcc_x [expr {floor(($middle - 0.96) / $pitch + 1e-9) * $pitch}]
    set vee_x [expr {ceil(($middle + 0.96) / $pitch - 1e-9) * $pitch}]
    foreach {x y1 y2} [list $vcc_x $top $height $vee_x 0 $rail] {
        set x1 [expr {$x - $strap / 2}]
        set x2 [expr {$x + $strap / 2}]
        rect m4 $x1 0 $x2 $height
        via via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.10}] [expr {$x2 - 0.05}] [expr {$y2 - 0.10}]
        via via3 [expr {$x1 + 0.05}] [expr {$y1 + 0.10}] [expr {$x2 - 0.05}] [expr {$y2 - 0.10}]
    }
    variable straps [list $vcc_x $vee_x]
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
