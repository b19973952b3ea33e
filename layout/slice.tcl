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
    lassign $straps vcc_x vee_x
    set top [expr {$height - $rail}]

    pin VCC 5 m2 0 $top $width $height inout power
    pin VEE 6 m2 0 0 $width $rail inout ground
    pin VBIAS 7 m3 0 [expr {$vbias_y - $track / 2}] $width [expr {$vbias_y + $track / 2}] input signal
    pin VDD 8 m3 0 [expr {$vdd_y - $track / 2}] $width [expr {$vdd_y + $track / 2}] inout power

    property LEFclass BLOCK
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    select top cell
    set out [dict get $job workdir]
    gds datestamp 0
    gds write [file join $out $cell.gds]
    lef write [file join $out $cell.lef]
}

proc slice::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts "lutrim layout error: $message"
        exit 1
    }
    quit -noprompt
}
