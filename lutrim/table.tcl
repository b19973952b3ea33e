namespace eval ::lutrim::table {
    # most current through one emitter, in mA
    variable emitter_limit 1.0
    # corner, its folder under a bench's runs, supply in V and temperature in C
    variable corners {
        tt {tt_temp_25_vdd_2.5 2.5 25}
        ss {ss_temp_125_vdd_2.375 2.375 125}
        fh {fh_temp_125_vdd_2.625 2.625 125}
    }
}

::lutrim::register table "table \[RUNS\] \[OUT\]" \
    "write the cml_buf table from signoff sim runs (default build/signoff, build/cells.rst)"

proc ::lutrim::table::lef_area {path} {
    set text [::lutrim::read_file LEF $path]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        ::lutrim::fail "[::lutrim::relative $path]: no SIZE line"
    }
    return [expr {$width * $height}]
}

# the figures of one version at one corner
proc ::lutrim::table::row {runs bench corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        ::lutrim::fail "no corner $corner in the table"
    }
    lassign [dict get $corners $corner] folder vdd temp
    set path [file join $runs cml_central.sim.$bench spec $bench $folder run.log]
    set log [::lutrim::hand::read_log $path]
    lassign [dict get $log where] c v t
    if {$c ne [expr {$corner eq "fh" ? "ff" : $corner}] || $v != $vdd || $t != $temp} {
        ::lutrim::fail "[::lutrim::relative $path]: run at $c, $v V, $t C, not the $corner corner"
    }
    # the smaller swing of the two outputs
    set swings [lsort -real [::lutrim::hand::values $log swing_mv]]
    set row [list [lindex $swings 0]]
    foreach name {tail_ma delay_ps fmax_ghz power_mw} {
        lappend row [::lutrim::hand::value $log $name]
    }
    return $row
}

proc ::lutrim::table::write {runs out} {
    variable corners
    set lines {}
    lappend lines "cml_buf at the three corners"
    lappend lines "============================"
    lappend lines ""
    lappend lines "Written by \`lutrim table\` from the runs of \`signoff sim\` on the extracted netlists."
    lappend lines "Each corner is taken at its own supply and temperature: tt 2.5 V 25 C, ss 2.375 V 125 C"
    lappend lines "(hbt, res and cap wcs), fh 2.625 V 125 C (ff, bcs). Swing is the smaller of the two"
    lappend lines "outputs; emitter is the tail current over the emitters of one HBT; delay is the slower"
    lappend lines "edge, fan-out of one identical buffer; fmax is the highest input frequency with 200 mV"
    lappend lines "of output swing; power is drawn from VCC."
    lappend lines ""
    variable emitter_limit
    set header [list cell corner "swing mV" "tail mA" "emitter mA" "delay ps" "fmax GHz" "power mW" "area um2"]
    set rows {}
    set over {}
    foreach version {l m h} {
        set bench cml_buf_$version
        set area [lef_area [::lutrim::path lef $bench.lef]]
        set nx [dict get [::lutrim::hand::cdl_sizes [::lutrim::path cells $bench.cdl]] nx]
        foreach corner [dict keys $corners] {
            lassign [row $runs $bench $corner] swing tail delay fmax power
            set emitter [expr {$tail / $nx}]
            if {$emitter > $emitter_limit} {
                lappend over "$bench at $corner ([format %.3f $emitter] mA)"
            }
            lappend rows [list $bench $corner [format %.0f $swing] [format %.3f $tail] \
                [format %.3f $emitter] [format %.2f $delay] [format %.1f $fmax] [format %.2f $power] \
                [format %.1f $area]]
        }
    }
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
    lappend lines $rule
    lappend lines [join [lmap column $header width $widths {format "%-*s" $width $column}] " "]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format "%-*s" $width $cell}] " "]]
    }
    lappend lines $rule
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel

    # the table is written either way, so that the excess can be read in it
    if {[llength $over] > 0} {
        ::lutrim::fail "an emitter carries more than $emitter_limit mA: [join $over {, }]"
    }
}

proc ::lutrim::command::table {args} {
    if {[llength $args] > 2} {
        ::lutrim::fail "table takes at most a runs folder and an output file"
    }
    set runs [expr {[llength $args] > 0 ? [lindex $args 0] : [::lutrim::path build signoff]}]
    set out [expr {[llength $args] > 1 ? [lindex $args 1] : [::lutrim::path build cells.rst]}]
    if {![file isdirectory $runs]} {
        ::lutrim::fail "no runs folder [::lutrim::relative $runs]"
    }
    ::lutrim::table::write $runs $out
    puts "wrote [::lutrim::relative $out]"
}
