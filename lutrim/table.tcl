package require csv

namespace eval ::lutrim::table {
    # most current through one emitter, in mA
    variable emitter_limit 1.0
    # corner: supply in V and temperature in C of its own point
    variable corners {
        tt {2.5 25}
        ss {2.375 125}
        fh {2.625 125}
    }
    # temperatures and supplies that the swept rows visit at every corner
    variable sweep {temp {-40 25 125} vdd {2.375 2.5 2.625}}
    variable versions {l m h}
    # each family's timing rows after swing, tail and emitter, with their column heads and formats
    variable families {
        cml_buf {
            rows {delay delay_fo3 fmax power}
            heads {"fo1 ps" "fo3 ps" "fmax GHz" "power mW"}
            formats {%.2f %.2f %.1f %.2f}
        }
        cml_and2 {
            rows {delay_upper delay_lower delay_fo3_upper delay_fo3_lower fmax power}
            heads {"A fo1 ps" "B fo1 ps" "A fo3 ps" "B fo3 ps" "fmax GHz" "power mW"}
            formats {%.2f %.2f %.2f %.2f %.1f %.2f}
        }
        cml_latch {
            rows {delay delay_fo3 power}
            heads {"fo1 ps" "fo3 ps" "power mW"}
            formats {%.2f %.2f %.2f}
        }
        cml_div2 {
            rows {delay delay_fo3 toggle self_oscillation power}
            heads {"fo1 ps" "fo3 ps" "toggle GHz" "self GHz" "power mW"}
            formats {%.2f %.2f %.1f %.1f %.2f}
        }
    }
}

::lutrim::register table "table \[SPEC\] \[OUT\]" \
    "write the CML tables from a signoff run's SPEC/values.csv (default build/signoff/cml_central/spec, build/cells.rst)"

proc ::lutrim::table::lef_area {path} {
    set text [::lutrim::read_file LEF $path]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        ::lutrim::fail "[::lutrim::relative $path]: no SIZE line"
    }
    return [expr {$width * $height}]
}

# "tt temp=25 vdd=2.5" or "tt", as {corner temp vdd} with empty temp and vdd for a corner alone
proc ::lutrim::table::point {where} {
    if {[regexp {^([a-z]+)$} $where -> corner]} {
        return [list $corner {} {}]
    }
    set number {-?[0-9]+(?:\.[0-9]+)?}
    if {![regexp "^(\[a-z\]+) temp=($number) vdd=($number)\$" $where -> corner temp vdd]} {
        ::lutrim::fail "point '$where' is neither a corner nor 'CORNER temp=T vdd=V'"
    }
    return [list $corner $temp $vdd]
}

# the records of values.csv, as a dict from row name to a list of {where value}
proc ::lutrim::table::read_values {path} {
    set text [::lutrim::read_file "values file" $path]
    set lines [split [string trimright $text \n] \n]
    set header [lindex $lines 0]
    if {$header ne "row,where,value,unit,netlist"} {
        ::lutrim::fail "[::lutrim::relative $path]: header is '$header', not row,where,value,unit,netlist"
    }
    set values [dict create]
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            ::lutrim::fail "[::lutrim::relative $path]:$index: [llength $fields] fields, 5 expected"
        }
        lassign $fields row where value unit netlist
        if {![::lutrim::hand::is_number $value]} {
            ::lutrim::fail "[::lutrim::relative $path]:$index: $row has no number: $value"
        }
        if {$netlist ne "layout"} {
            ::lutrim::fail "[::lutrim::relative $path]:$index: $row was simulated on the $netlist netlist, not the extracted layout"
        }
        point $where
        dict lappend values $row [list $where [expr {double($value)}]]
    }
    return $values
}

proc ::lutrim::table::entries {values row} {
    if {![dict exists $values $row]} {
        ::lutrim::fail "no values of row $row"
    }
    return [dict get $values $row]
}

# the values of a row at a corner's own supply and temperature
proc ::lutrim::table::at_corner {values row corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        ::lutrim::fail "no corner $corner in the table"
    }
    lassign [dict get $corners $corner] vdd temp
    set found {}
    foreach entry [entries $values $row] {
        lassign $entry where value
        lassign [point $where] c t v
        if {$c eq $corner && $t ne "" && $t == $temp && $v == $vdd} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        ::lutrim::fail "row $row has no value at $corner, $temp C, $vdd V"
    }
    return $found
}

# the one value of a row run at a corner alone
proc ::lutrim::table::at_plain {values row corner} {
    set found {}
    foreach entry [entries $values $row] {
        lassign $entry where value
        if {$where eq $corner} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        ::lutrim::fail "row $row has [llength $found] values at $corner, one expected"
    }
    return [lindex $found 0]
}

# the greatest value of a row, as {value where}, over the points whose corner is in corners;
# every point of the sweep must be there
proc ::lutrim::table::greatest {values row corners} {
    return [extreme $values $row $corners max]
}

# the least or greatest value of a row (sense min or max), as {value where}
proc ::lutrim::table::extreme {values row corners sense} {
    variable sweep
    set best {}
    set seen {}
    foreach entry [entries $values $row] {
        lassign $entry where value
        lassign [point $where] corner temp vdd
        if {$corner ni $corners} {
            continue
        }
        if {$temp eq ""} {
            ::lutrim::fail "row $row has a value at $corner alone, where the sweep is expected"
        }
        lappend seen [list $corner [expr {double($temp)}] [expr {double($vdd)}]]
        if {[llength $best] == 0 || ($sense eq "max" ? $value > [lindex $best 0] : $value < [lindex $best 0])} {
            set best [list $value $where]
        }
    }
    foreach corner $corners {
        foreach temp [dict get $sweep temp] {
            foreach vdd [dict get $sweep vdd] {
                if {[list $corner [expr {double($temp)}] [expr {double($vdd)}]] ni $seen} {
                    ::lutrim::fail "row $row has no value at $corner temp=$temp vdd=$vdd"
                }
            }
        }
    }
    return $best
}

# the figures of one version at one corner: swing, tail, emitter and the given timing rows
proc ::lutrim::table::row {values cell corner {timing {delay delay_fo3 fmax power}}} {
    set swing [lindex [lsort -real [at_corner $values ${cell}_swing $corner]] 0]
    set tails [at_corner $values ${cell}_tail $corner]
    if {[llength $tails] != 1} {
        ::lutrim::fail "row ${cell}_tail has [llength $tails] values at the $corner corner's point, one expected"
    }
    set emitter [lindex [greatest $values ${cell}_emitter [list $corner]] 0]
    set row [list $swing [lindex $tails 0] $emitter]
    foreach name $timing {
        lappend row [at_plain $values ${cell}_$name $corner]
    }
    return $row
}

proc ::lutrim::table::rst {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    lappend lines [string trimright [join [lmap column $header width $widths {format "%-*s" $width $column}] " "]]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format "%-*s" $width $cell}] " "]]
    }
    lappend lines $rule
    return $lines
}

proc ::lutrim::table::write {spec out} {
    variable corners
    variable versions
    variable emitter_limit
    variable families
    set values [read_values [file join $spec values.csv]]

    set tables {}
    set currents {}
    set swings {}
    set worst {}
    dict for {family columns} $families {
        set rows {}
        foreach version $versions {
            set cell ${family}_$version
            set area [lef_area [::lutrim::path lef $cell.lef]]
            foreach corner [dict keys $corners] {
                set figures [row $values $cell $corner [dict get $columns rows]]
                set line [list $cell $corner [format %.0f [lindex $figures 0]] [format %.3f [lindex $figures 1]] \
                    [format %.3f [lindex $figures 2]]]
                foreach figure [lrange $figures 3 end] form [dict get $columns formats] {
                    lappend line [format $form $figure]
                }
                lappend rows [list {*}$line [format %.1f $area]]
            }
            lassign [greatest $values ${cell}_tail [dict keys $corners]] tail where
            lappend currents [list $cell [format %.3f $tail] $where]
            lassign [extreme $values ${cell}_swing [dict keys $corners] min] least low
            lassign [extreme $values ${cell}_swing [dict keys $corners] max] most high
            lappend swings [list $cell [format %.1f $least] $low [format %.1f $most] $high \
                [format %.1f [expr {sqrt($least * $most)}]]]
            set emitter [greatest $values ${cell}_emitter [dict keys $corners]]
            if {[llength $worst] == 0 || [lindex $emitter 0] > [lindex $worst 0]} {
                set worst [list {*}$emitter $cell]
            }
        }
        dict set tables $family [rst [list cell corner "swing mV" "tail mA" "emitter mA" \
            {*}[dict get $columns heads] "area um2"] $rows]
    }
    lassign $worst emitter where cell

    set lines {}
    lappend lines "CML cells at the three corners"
    lappend lines "=============================="
    lappend lines ""
    lappend lines "Written by \`lutrim table\` from [::lutrim::relative [file join $spec values.csv]], the figures of"
    lappend lines "\`signoff run\` on the extracted netlists. Swing and tail current are taken at each corner's"
    lappend lines "own supply and temperature (tt 2.5 V 25 C, ss 2.375 V 125 C, fh 2.625 V 125 C). Swing is the"
    lappend lines "smallest of the outputs and input or held states. Emitter is the largest current through one"
    lappend lines "emitter over the corner's nine points of temperature and supply. The tail of cml_div2 is the"
    lappend lines "whole cell's current, both trees and both clock followers. Delay is the slower edge at a"
    lappend lines "fan-out of one identical cell (fo1) and at the standard load of three cml_buf_m and 10 fF an"
    lappend lines "output (fo3). cml_and2 is timed from A (the upper input) and from B (the lower input, through"
    lappend lines "a follower), cml_latch from CK at its clock pair to Q, and cml_div2 from a rising CK at its"
    lappend lines "pins to Q. fmax is the highest input frequency with 200 mV of output swing at fan-out one, on"
    lappend lines "A of cml_buf and on B of cml_and2. Toggle is the highest input frequency that cml_div2 still"
    lappend lines "divides by two with 200 mV of swing, and self is its frequency with both clock inputs held at"
    lappend lines "mid-swing. Power is drawn from VCC while switching."
    dict for {family table} $tables {
        lappend lines "" $family ""
        lappend lines {*}$table
    }
    lappend lines ""
    lappend lines "Swing over the 81 swept points of the three corners, with the geometric centre of its range:"
    lappend lines ""
    lappend lines {*}[rst {cell "least mV" "at" "greatest mV" "at" "centre mV"} $swings]
    lappend lines ""
    lappend lines "Largest tail current over the 27 swept points, which each cell's supply straps carry:"
    lappend lines ""
    lappend lines {*}[rst {cell "tail mA" "at"} $currents]
    lappend lines ""
    lappend lines [format "Largest current through one emitter over every swept point: %.3f mA, %s at %s." \
        $emitter $cell $where]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel

    # the table is written either way, so that the excess can be read in it
    if {$emitter > $emitter_limit} {
        ::lutrim::fail [format "an emitter carries more than %s mA: %.3f mA in %s at %s" \
            $emitter_limit $emitter $cell $where]
    }
}

proc ::lutrim::command::table {args} {
    if {[llength $args] > 2} {
        ::lutrim::fail "table takes at most a spec folder and an output file"
    }
    set spec [expr {[llength $args] > 0 ? [lindex $args 0] : [::lutrim::path build signoff cml_central spec]}]
    set out [expr {[llength $args] > 1 ? [lindex $args 1] : [::lutrim::path build cells.rst]}]
    if {![file isdirectory $spec]} {
        ::lutrim::fail "no spec folder [::lutrim::relative $spec]"
    }
    ::lutrim::table::write $spec $out
    puts "wrote [::lutrim::relative $out]"
}
