source [file join [file dirname [file normalize [info script]]] slice.tcl]

# size and Metal2 pin rectangles of a part, from its LEF
proc lef_part {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path has no SIZE"
    }
    set pins [dict create]
    foreach name {A A_N Y Y_N} {
        if {![regexp "\\n\\s*PIN $name\\n(.*?)\\n\\s*END $name\\n" $text -> body]} {
            error "$path has no pin $name"
        }
        if {![regexp {LAYER Metal2 ;\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $body -> x1 y1 x2 y2]} {
            error "$path: pin $name has no Metal2 rectangle"
        }
        dict set pins $name [list $x1 $y1 $x2 $y2]
    }
    return [dict create width $width height $height pins $pins]
}

slice::run {
    if {![info exists ::env(LUTRIM_LAYOUT)]} {
        error "LUTRIM_LAYOUT is not set"
    }
    set job $::env(LUTRIM_LAYOUT)
    set slice::job $job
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
    foreach part $parts {
        incr index
        set view [dict get $views $part]
        if {abs([dict get $view height] - $slice::height) > 1e-6} {
            error "$part is [dict get $view height] um high, not $slice::height"
        }
        select clear
        box 0 0 0 0
        getcell $part child 0 0 parent [slice::um $x] 0
        select clear

        # each part's signal pins again in the top cell, numbered from the left
        set port 0
        foreach name {A A_N Y Y_N} class {input input output output} {
            lassign [dict get $view pins $name] x1 y1 x2 y2
            set x1 [expr {$x1 + $x}]
            set x2 [expr {$x2 + $x}]
            slice::rect m2 $x1 $y1 $x2 $y2
            if {[string match *_N $name]} {
                set label [string range $name 0 end-2]${index}_N
            } else {
                set label $name$index
            }
            slice::pin $label [expr {4 * ($index - 1) + [incr port]}] m2 $x1 $y1 $x2 $y2 $class signal
        }
        set x [expr {$x + [dict get $view width]}]
    }
    set width $x
    set top [expr {$slice::height - $slice::rail}]
    set base [expr {4 * [llength $parts]}]
    set low [expr {$slice::vbias_y - $slice::track / 2}]
    set high [expr {$slice::vdd_y - $slice::track / 2}]

    # rails and tracks over the whole row
    slice::rect m2 0 $top $width $slice::height
    slice::rect m2 0 0 $width $slice::rail
    slice::rect m3 0 $low $width [expr {$low + $slice::track}]
    slice::rect m3 0 $high $width [expr {$high + $slice::track}]
    slice::pin VCC [expr {$base + 1}] m2 0 $top $width $slice::height inout power
    slice::pin VEE [expr {$base + 2}] m2 0 0 $width $slice::rail inout ground
    slice::pin VBIAS [expr {$base + 3}] m3 0 $low $width [expr {$low + $slice::track}] input signal
    slice::pin VDD [expr {$base + 4}] m3 0 $high $width [expr {$high + $slice::track}] inout power

    property LEFclass BLOCK
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $slice::height]
    select top cell
    gds datestamp 0
    gds write [file join [dict get $job workdir] $cell.gds]
    lef write [file join [dict get $job workdir] $cell.lef]
}
