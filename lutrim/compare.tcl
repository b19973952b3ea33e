namespace eval ::lutrim::compare {
    # a dynamic cell loses its state below the lowest clock frequency of signoff's tspc_fmin bench
    variable storage {tspc_dff_1 dynamic sg13g2_dfrbp_1 static}
    variable corners {tt ss}
    variable fmin_log {build signoff tspc spec tspc_fmin fh run.log}
    variable fmin_temp 125

    # results that a datasheet row reads, in s, F, J and W
    variable figures {
        {pin data rise_capacitance} {pin data fall_capacitance}
        {delay 1 0 cell_rise} {delay 1 1 cell_rise} {delay 1 0 cell_fall} {delay 1 1 cell_fall}
        {setup rise 0 0} {setup fall 0 0} {hold rise 0 0} {hold fall 0 0}
        {pulse high rise 0} {pulse high fall 0} {pulse low rise 0} {pulse low fall 0}
        {delay 1 0 rise_power} {delay 1 0 fall_power}
        {clock 1 0 rise_power} {clock 1 0 fall_power} {clock 1 1 rise_power} {clock 1 1 fall_power}
        {leakage 0 0 0 power} {leakage 0 0 1 power} {leakage 0 1 0 power} {leakage 0 1 1 power}
        {leakage 1 0 0 power} {leakage 1 0 1 power} {leakage 1 1 0 power} {leakage 1 1 1 power}
    }
    variable columns {cell corner figure value}

    # tspc_div2_1 against the kit flip-flop as a divide-by-two, both in signoff's tspc_toggle deck;
    # the area of each is one row at the corner named layout
    variable divider {tspc_div2_1 kit_divider}
    variable divider_flop sg13g2_dfrbp_1
    variable divider_figures {toggle_ghz energy_fj}
    variable area_corner layout
    variable toggle_run {build signoff tspc spec tspc_toggle}
    variable toggle_template {benches tspc_toggle.sp}
    variable divider_netlist {benches kit_divider.sp}
    variable divider_runs {build kit divider}

    # a committed figure agrees with the run's within a share of the run's figure, and a time
    # also within half a picosecond, as signoff's rebuilt check holds Liberty
    variable share 0.01
    variable time_floor 0.5e-12
}

::lutrim::register compare "compare CELL CELL \[FMIN_LOG \[TOGGLE_RUN\]\]" \
    "figures of two characterised cells and of the two dividers at tt and ss into build/char/compare.csv, and their tables into compare.rst"
::lutrim::register kitcheck "kitcheck REPORT \[FMIN_LOG \[TOGGLE_RUN\]\]" \
    "the library cells' rows of a comparison report against this run's results, tspc_fmin and tspc_toggle logs"
::lutrim::register kitdivider "kitdivider \[TOGGLE_RUN\]" \
    "the kit's sg13g2_dfrbp_1 as a divide-by-two in signoff's tspc_toggle deck at tt and ss, run in build/kit/divider"

proc ::lutrim::compare::storage {cell} {
    variable storage
    if {![dict exists $storage $cell]} {
        ::lutrim::fail "no storage kind for $cell (known: [join [dict keys $storage] {, }])"
    }
    return [dict get $storage $cell]
}

# a dict file that lutrim char wrote, checked to be one
proc ::lutrim::compare::read_dict {what path} {
    set text [string trim [::lutrim::read_file $what $path]]
    if {[catch {dict size $text}]} {
        ::lutrim::fail "[::lutrim::relative $path] is not a list of keys and values"
    }
    return $text
}

proc ::lutrim::compare::results {cell corner} {
    set path [::lutrim::path build char $corner $cell.results]
    set results [read_dict "results of $cell at $corner" $path]
    dict for {key value} $results {
        if {![::lutrim::hand::is_number $value]} {
            ::lutrim::fail "[::lutrim::relative $path]: $key has no number: $value"
        }
    }
    return $results
}

proc ::lutrim::compare::record {cell corner} {
    return [dict filter [read_record "run record of $cell at $corner" [::lutrim::path build char $corner $cell.run]] \
        key command date commit]
}

proc ::lutrim::compare::read_record {what path} {
    set record [read_dict $what $path]
    foreach key {command date commit} {
        if {![dict exists $record $key] || [string trim [dict get $record $key]] eq ""} {
            ::lutrim::fail "[::lutrim::relative $path] names no $key"
        }
    }
    return $record
}

# fmin_mhz of a tspc_fmin run log, which must come from a run at the compared temperature
proc ::lutrim::compare::fmin {path} {
    variable fmin_temp
    set log [::lutrim::hand::read_log $path]
    lassign [dict get $log where] corner vdd temp
    if {$temp != $fmin_temp} {
        ::lutrim::fail "[::lutrim::relative $path]: run at $corner, $vdd V, $temp C; the lowest clock frequency is compared at $fmin_temp C"
    }
    set mhz [::lutrim::hand::value $log fmin_mhz]
    if {$mhz <= 0} {
        ::lutrim::fail "[::lutrim::relative $path]: fmin_mhz is $mhz, not a frequency"
    }
    set written [clock format [file mtime $path] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
    return [dict create mhz $mhz where "$corner $vdd V $temp C" said "$corner, $vdd V, $temp C" path $path written $written]
}

# the dividers

# toggle_ghz and energy_fj of a tspc_toggle log, which must come from a run at its corner.
# With bound set, a cell that does not divide at the low end of the search gets that end as
# toggle_below_ghz in place of toggle_ghz.
proc ::lutrim::compare::toggle_log {path corner {bound 0}} {
    variable divider_figures
    set log [::lutrim::hand::read_log $path]
    set name [::lutrim::relative $path]
    lassign [dict get $log where] process vdd temp
    if {$process ne $corner} {
        ::lutrim::fail "$name: run at $process, $vdd V, $temp C, not at $corner"
    }
    set figures [dict create]
    foreach figure $divider_figures {
        if {$figure eq "toggle_ghz" && $bound && ![dict exists $log figures toggle_ghz]
                && [regexp -line {^tspc_toggle: it does not divide by two at the low end of the toggle search, ([0-9.]+) GHz$} \
                    [::lutrim::read_file "run log" $path] -> low]} {
            dict set figures toggle_below_ghz [expr {double($low)}]
            continue
        }
        set value [::lutrim::hand::value $log $figure]
        if {$value <= 0} {
            ::lutrim::fail "$name: $figure is $value, not a positive figure"
        }
        dict set figures $figure $value
    }
    return $figures
}

proc ::lutrim::compare::written {path} {
    return [clock format [file mtime $path] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
}

# the committed template's lines as signoff writes them into a deck: trimmed, without
# comments, blank lines and the closing .end
proc ::lutrim::compare::template_body {} {
    variable toggle_template
    set path [::lutrim::path {*}$toggle_template]
    set lines [split [::lutrim::read_file "bench template" $path] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line] || [string equal -nocase $line .end]} {
            continue
        }
        lappend body $line
    }
    return $body
}

# Signoff's deck of tspc_toggle at a corner with kit_divider in both places of tspc_div2_1.
# The deck is taken whole, so the kit side runs the header, driver, sources and control
# lines of the tspc_div2_1 run, and its body must be the committed template's.
proc ::lutrim::compare::divider_deck {run corner} {
    variable divider
    variable divider_flop
    variable divider_netlist
    variable toggle_template
    lassign $divider own kit
    set source [file join $run $corner run.sp]
    set name [::lutrim::relative $source]
    set lines [split [string trimright [::lutrim::read_file "tspc_toggle deck" $source] \n] \n]

    set title [lindex $lines 0]
    if {![regexp {^\* run at ([a-z]+), [0-9.]+ V, -?[0-9.]+ C$} $title -> process] || $process ne $corner} {
        ::lutrim::fail "$name: title line '$title' is no run at $corner"
    }
    set include [lsearch -exact $lines ".include cells.spice"]
    if {$include < 0} {
        ::lutrim::fail "$name has no line '.include cells.spice'"
    }
    set template [template_body]
    set body [lrange $lines $include+1 end]
    set count [llength $template]
    if {[lrange $body 0 $count-1] ne $template
            || [lsearch -not -regexp [lrange $body $count end] {^\.(param|end)\y}] >= 0} {
        ::lutrim::fail "$name is not [join $toggle_template /] as signoff writes it"
    }

    set placed {}
    set out {}
    foreach line $body {
        if {[regexp {^(x\S+)(\s.*\s)(\S+)$} $line -> instance middle model] && $model eq $own} {
            lappend placed $instance
            set line "$instance$middle$kit"
        }
        lappend out $line
    }
    if {[lsort $placed] ne {xdut xhold}} {
        ::lutrim::fail "$name: instances of $own are '[join $placed]', xdut and xhold expected"
    }

    set flop [::lutrim::path build extracted $divider_flop.spice]
    if {![file isfile $flop]} {
        ::lutrim::fail "no extracted netlist [::lutrim::relative $flop]; run signoff extract first"
    }
    set wrapper [::lutrim::path {*}$divider_netlist]
    ::lutrim::read_file "divider netlist" $wrapper
    set head [list "$title: $kit ($divider_flop) in place of $own" \
        "* generated by bin/lutrim kitdivider from $name; do not edit"]
    return [join [concat $head [lrange $lines 1 $include-1] \
        [list ".include [file normalize [file join $run $corner cells.spice]]" ".include $flop" ".include $wrapper"] \
        $out] \n]\n
}

proc ::lutrim::command::kitdivider {args} {
    variable ::lutrim::compare::toggle_run
    variable ::lutrim::compare::divider_runs
    variable ::lutrim::compare::corners
    variable ::lutrim::compare::divider
    if {[llength $args] > 1} {
        ::lutrim::fail "kitdivider takes at most the folder of signoff's tspc_toggle runs"
    }
    set run [expr {[llength $args] ? [file normalize [lindex $args 0]] : [::lutrim::path {*}$toggle_run]}]
    set kit [lindex $divider 1]

    # ngspice starts as in signoff's run, whose spice folder holds its .spiceinit
    set init [file normalize [file join $run .. .. spice]]
    ::lutrim::read_file "ngspice start file of signoff's run" [file join $init .spiceinit]

    set decks [dict create]
    foreach corner $corners {
        dict set decks $corner [::lutrim::compare::divider_deck $run $corner]
    }
    set record [::lutrim::char::record "bin/lutrim kitdivider [::lutrim::relative $run]"]
    dict set record deck [::lutrim::relative $run]

    set saved [dict create]
    foreach {key value} [list SPICE_USERINIT_DIR $init OMP_NUM_THREADS 1] {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        set ::env($key) $value
    }
    try {
        foreach corner $corners {
            set folder [::lutrim::path {*}$divider_runs $corner]
            file delete -force $folder
            ::lutrim::bench::run $folder run [dict get $decks $corner]
            set figures [::lutrim::compare::toggle_log [file join $folder run.log] $corner 1]
            ::lutrim::char::write [file join $folder $kit.run] $record\n
            dict for {figure value} $figures {
                puts "$kit at $corner: $figure = $value"
            }
        }
    } finally {
        foreach key {SPICE_USERINIT_DIR OMP_NUM_THREADS} {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset -nocomplain ::env($key)
            }
        }
    }
    puts "kitdivider: [::lutrim::relative [::lutrim::path {*}$divider_runs]]/CORNER/run.log"
}

# {rows runs logs}: the rows of both dividers, the kit runs that made the kit divider's and the
# tspc_toggle logs of tspc_div2_1, each with when it was written
proc ::lutrim::compare::divider_rows {toggle_run} {
    variable corners
    variable divider
    variable divider_flop
    variable divider_runs
    variable divider_figures
    variable area_corner
    lassign $divider own kit
    set rows {}
    set runs [dict create]
    set logs {}
    set deck [::lutrim::relative $toggle_run]
    foreach corner $corners {
        set path [file join $toggle_run $corner run.log]
        set figures [toggle_log $path $corner]
        foreach figure $divider_figures {
            lappend rows [list $own $corner $figure [format %.6g [dict get $figures $figure]]]
        }
        lappend logs [format "``%s`` (written %s)" [::lutrim::relative $path] [written $path]]

        set folder [::lutrim::path {*}$divider_runs $corner]
        set record [read_record "run record of $kit at $corner" [file join $folder $kit.run]]
        if {![dict exists $record deck] || [dict get $record deck] ne $deck} {
            ::lutrim::fail "$kit at $corner was not run on the decks of $deck; run bin/lutrim kitdivider $deck"
        }
        dict for {figure value} [toggle_log [file join $folder run.log] $corner 1] {
            lappend rows [list $kit $corner $figure [format %.6g $value]]
        }
        dict lappend runs [dict filter $record key command date commit] "$kit at $corner"
    }
    lappend rows [list $own $area_corner area_um2 [format %.6g [::lutrim::char::area $own]]]
    lappend rows [list $kit $area_corner area_um2 [format %.6g [::lutrim::char::area $divider_flop]]]
    return [list $rows $runs $logs]
}

# the report: runs and the fmin log in comment lines, then one row for each figure
proc ::lutrim::compare::report {cells fmin_path {toggle_run ""}} {
    variable corners
    variable figures
    variable columns
    variable divider
    if {[llength $cells] != 2 || [lindex $cells 0] eq [lindex $cells 1]} {
        ::lutrim::fail "compare needs two different cells"
    }
    foreach cell $cells {
        storage $cell
    }
    if {$toggle_run eq ""} {
        set toggle_run [::lutrim::path {*}$::lutrim::compare::toggle_run]
    }

    # results and records first, so that a missing file fails before the log is read
    set rows {}
    set runs [dict create]
    foreach corner $corners {
        foreach cell $cells {
            set results [results $cell $corner]
            if {[catch {::lutrim::char::datasheet_row $cell $corner $results} message]} {
                ::lutrim::fail "$cell at $corner: [::lutrim::first_line $message]"
            }
            foreach figure $figures {
                lappend rows [list $cell $corner $figure [format %.6g [::lutrim::char::result $results {*}$figure]]]
            }
            dict lappend runs [record $cell $corner] "$cell at $corner"
        }
    }
    foreach cell $cells {
        if {[storage $cell] eq "dynamic"} {
            set fmin [fmin $fmin_path]
            lappend rows [list $cell [dict get $fmin where] fmin_mhz [format %.6g [dict get $fmin mhz]]]
        }
    }
    lassign [divider_rows $toggle_run] found kit_runs toggle_logs
    lappend rows {*}$found
    dict for {record parts} $kit_runs {
        dict lappend runs $record {*}$parts
    }

    set shown [::lutrim::relative $fmin_path]
    set lines [list "# generated by bin/lutrim compare [join $cells] $shown" \
        "# make kit writes it again from the results of make (lutrim char all and signoff run signoff/tspc.toml)"]
    dict for {record parts} $runs {
        lappend lines [format "# run: ``%s`` on %s at commit %s (%s)" \
            [dict get $record command] [dict get $record date] [dict get $record commit] [join $parts {, }]]
    }
    if {[info exists fmin]} {
        lappend lines [format "# fmin: fmin_mhz of ``%s`` (run at %s, written %s)" $shown [dict get $fmin said] [dict get $fmin written]]
    }
    lappend lines [format "# toggle: toggle_ghz and energy_fj of %s from %s" [lindex $divider 0] [join $toggle_logs {, }]]
    lappend lines "# values in s, F, J and W, fmin_mhz in MHz, toggle_ghz and toggle_below_ghz in GHz, energy_fj in fJ, area_um2 in um2" [join $columns ,]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    return [join $lines \n]\n
}

proc ::lutrim::compare::read_report {path} {
    variable columns
    set text [::lutrim::read_file "comparison report" $path]
    set name [::lutrim::relative $path]
    set runs {}
    set fmin ""
    set toggle ""
    set header 0
    set rows [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^# run: (\S.*)$} $line -> run]} {
            lappend runs $run
            continue
        }
        if {[regexp {^# fmin: (\S.*)$} $line -> fmin]} {
            continue
        }
        if {[regexp {^# toggle: (\S.*)$} $line -> toggle]} {
            continue
        }
        if {[string match "#*" $line]} {
            continue
        }
        if {!$header} {
            if {$line ne [join $columns ,]} {
                ::lutrim::fail "$name:$index: '$line' where the header '[join $columns ,]' belongs"
            }
            set header 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            ::lutrim::fail "$name:$index: [llength $fields] fields, [llength $columns] expected: $line"
        }
        lassign $fields cell corner figure value
        if {$cell eq "" || $corner eq "" || $figure eq ""} {
            ::lutrim::fail "$name:$index: an empty field: $line"
        }
        if {![::lutrim::hand::is_number $value]} {
            ::lutrim::fail "$name:$index: $figure has no number: $value"
        }
        if {[dict exists $rows $cell $corner $figure]} {
            ::lutrim::fail "$name:$index: $cell at $corner, $figure given twice"
        }
        dict set rows $cell $corner $figure [expr {double($value)}]
    }
    if {!$header} {
        ::lutrim::fail "$name has no header '[join $columns ,]'"
    }
    if {[dict size $rows] == 0} {
        ::lutrim::fail "$name holds no rows"
    }
    if {[llength $runs] == 0} {
        ::lutrim::fail "$name names no run (no line '# run: ...')"
    }
    return [dict create path $path runs $runs fmin $fmin toggle $toggle rows $rows]
}

# the figure of a cell's lowest clock frequency, from the one row whose corner is no characterised one
proc ::lutrim::compare::fmin_row {report cell} {
    variable corners
    set name [::lutrim::relative [dict get $report path]]
    set found {}
    dict for {corner entries} [dict get $report rows $cell] {
        if {$corner ni $corners && [dict exists $entries fmin_mhz]} {
            lappend found $corner [dict get $entries fmin_mhz]
        }
    }
    if {[llength $found] != 2} {
        ::lutrim::fail "$name: [expr {[llength $found] / 2}] rows of fmin_mhz for $cell, one expected"
    }
    return $found
}

# the datasheet table of a report, with the runs that it names
proc ::lutrim::compare::table {report} {
    variable corners
    variable fmin_temp
    variable divider
    set name [::lutrim::relative [dict get $report path]]
    set rows [dict get $report rows]
    set cells [lmap cell [dict keys $rows] {
        if {$cell in $divider} continue
        set cell
    }]

    set lines {}
    set notes {}
    foreach corner $corners {
        foreach cell $cells {
            if {![dict exists $rows $cell $corner]} {
                ::lutrim::fail "$name has no rows of $cell at $corner"
            }
            if {[catch {::lutrim::char::datasheet_row $cell $corner [dict get $rows $cell $corner]} row]} {
                ::lutrim::fail "$cell at $corner: [::lutrim::first_line $row]"
            }
            if {[storage $cell] eq "static"} {
                lappend row static
            } else {
                lassign [fmin_row $report $cell] where mhz
                lappend row "[format %.3g $mhz] MHz"
            }
            lappend lines $row
        }
    }
    foreach cell $cells {
        if {[storage $cell] eq "static"} {
            lappend notes "``$cell`` is static and holds data with the clock stopped."
        } elseif {[dict get $report fmin] eq ""} {
            ::lutrim::fail "$name names no tspc_fmin log (no line '# fmin: ...')"
        } else {
            lappend notes "fmin of ``$cell`` is the lowest clock frequency at which it still holds data, [dict get $report fmin]."
        }
    }

    set header [linsert $::lutrim::char::datasheet_header end "fmin $fmin_temp C"]
    set text "From [join [dict get $report runs] {; from }]. [join $notes { }]"
    return "[wrap $text]\n\n[::lutrim::char::grid $header $lines]\n\n[divider_table $report]"
}

# area, toggle frequency and energy of both dividers, with the tspc_toggle logs of tspc_div2_1
proc ::lutrim::compare::divider_table {report} {
    variable corners
    variable divider
    variable divider_figures
    variable area_corner
    set name [::lutrim::relative [dict get $report path]]
    set rows [dict get $report rows]
    if {[dict get $report toggle] eq ""} {
        ::lutrim::fail "$name names no tspc_toggle log (no line '# toggle: ...')"
    }
    set header {cell {area um2}}
    foreach unit {{toggle GHz} {energy fJ}} {
        foreach corner $corners {
            lappend header "[lindex $unit 0] $corner [lindex $unit 1]"
        }
    }
    set lines {}
    set needed [list $area_corner area_um2]
    foreach figure $divider_figures {
        foreach corner $corners {
            lappend needed $corner $figure
        }
    }
    foreach cell $divider {
        set line [list $cell]
        foreach {corner figure} $needed {
            if {[dict exists $rows $cell $corner $figure]} {
                lappend line [format [expr {$figure eq "energy_fj" ? "%.1f" : "%.2f"}] [dict get $rows $cell $corner $figure]]
            } elseif {$figure eq "toggle_ghz" && [dict exists $rows $cell $corner toggle_below_ghz]} {
                lappend line "<[format %.2f [dict get $rows $cell $corner toggle_below_ghz]]"
            } else {
                ::lutrim::fail "$name has no row $cell,$corner,$figure"
            }
        }
        lappend lines $line
    }
    set text "[dict get $report toggle]."
    if {[string match *<* $lines]} {
        append text " A toggle frequency after < is the low end of the deck's search, at which the cell did not divide by two."
    }
    return "[wrap $text]\n\n[::lutrim::char::grid $header $lines]"
}

proc ::lutrim::compare::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 90} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# build/char/compare.csv, and the table read back from it into build/char/compare.rst
proc ::lutrim::compare::write {cells fmin_path {toggle_run ""}} {
    if {$toggle_run eq ""} {
        set toggle_run [::lutrim::path {*}$::lutrim::compare::toggle_run]
    }
    set report [::lutrim::path build char compare.csv]
    ::lutrim::char::write $report [report $cells $fmin_path $toggle_run]
    set text [table [read_report $report]]
    ::lutrim::char::write [::lutrim::path build char compare.rst] $text
    return $text
}

# the check of a committed report

proc ::lutrim::compare::is_time {figure} {
    return [regexp {^(delay \S+ \S+ cell_(rise|fall)|setup .*|hold .*)$} $figure]
}

proc ::lutrim::compare::agrees {figure committed measured} {
    variable share
    variable time_floor
    set floor [expr {[is_time $figure] ? $time_floor : 0.0}]
    return [expr {abs($committed - $measured) <= max($share * abs($measured), $floor)}]
}

# a figure in the unit of the datasheet
proc ::lutrim::compare::shown {figure value} {
    if {[is_time $figure]} {
        return "[format %.4g [expr {1e12 * $value}]] ps"
    }
    switch -glob -- $figure {
        *capacitance {return "[format %.4g [expr {1e15 * $value}]] fF"}
        leakage* {return "[format %.4g [expr {1e9 * $value}]] nW"}
        *_power {return "[format %.4g [expr {1e15 * $value}]] fJ"}
        fmin_mhz {return "[format %.6g $value] MHz"}
        toggle_ghz {return "[format %.6g $value] GHz"}
        energy_fj {return "[format %.6g $value] fJ"}
        area_um2 {return "[format %.6g $value] um2"}
    }
    return [format %.6g $value]
}

# cell, corner, figure, committed and measured value of each divider row, the toggle figures
# from this run's tspc_toggle logs and the area from the built LEF
proc ::lutrim::compare::divider_compared {report cell toggle_run} {
    variable corners
    variable divider_figures
    variable area_corner
    set name [::lutrim::relative [dict get $report path]]
    set rows [dict get $report rows]
    set measured [dict create]
    foreach corner $corners {
        dict set measured $corner [toggle_log [file join $toggle_run $corner run.log] $corner]
    }
    dict set measured $area_corner [dict create area_um2 [::lutrim::char::area $cell]]

    set compared {}
    dict for {corner figures} $measured {
        dict for {figure value} $figures {
            if {![dict exists $rows $cell $corner $figure]} {
                ::lutrim::fail "$name has no row $cell,$corner,$figure"
            }
            lappend compared $cell $corner $figure [dict get $rows $cell $corner $figure] $value
        }
    }
    dict for {corner entries} [dict get $rows $cell] {
        if {![dict exists $measured $corner]} {
            ::lutrim::fail "$name: $cell at $corner is no corner of this run"
        }
        foreach figure [dict keys $entries] {
            if {![dict exists $measured $corner $figure]} {
                ::lutrim::fail "$name: $cell at $corner, $figure is no figure of the comparison"
            }
        }
    }
    return $compared
}

# {count misses}: every row of the report's library cells against this run, with a line for each miss
proc ::lutrim::compare::check {path fmin_path {toggle_run ""}} {
    variable corners
    variable figures
    variable divider
    if {$toggle_run eq ""} {
        set toggle_run [::lutrim::path {*}$::lutrim::compare::toggle_run]
    }
    set report [read_report $path]
    set name [::lutrim::relative $path]
    set rows [dict get $report rows]
    set own [lmap cell [dict keys $rows] {
        if {$cell ni $::lutrim::char::library_cells} continue
        set cell
    }]
    if {[llength $own] == 0} {
        ::lutrim::fail "$name holds no row of [join $::lutrim::char::library_cells {, }]"
    }
    foreach cell $::lutrim::char::library_cells {
        if {$cell ni $own} {
            ::lutrim::fail "$name has no rows of $cell"
        }
    }

    set compared {}
    foreach cell $own {
        if {$cell in $divider} {
            lappend compared {*}[divider_compared $report $cell $toggle_run]
            continue
        }
        foreach corner $corners {
            if {![dict exists $rows $cell $corner]} {
                ::lutrim::fail "$name has no rows of $cell at $corner"
            }
            set results [results $cell $corner]
            foreach figure $figures {
                if {![dict exists $rows $cell $corner $figure]} {
                    ::lutrim::fail "$name has no row $cell,$corner,$figure"
                }
                if {[catch {::lutrim::char::result $results {*}$figure} measured]} {
                    ::lutrim::fail "$cell at $corner: [::lutrim::first_line $measured]"
                }
                lappend compared $cell $corner $figure [dict get $rows $cell $corner $figure] $measured
            }
            foreach figure [dict keys [dict get $rows $cell $corner]] {
                if {$figure ni $figures} {
                    ::lutrim::fail "$name: $cell at $corner, $figure is no figure of the comparison"
                }
            }
        }
        if {[storage $cell] eq "dynamic"} {
            set fmin [fmin $fmin_path]
            set where [dict get $fmin where]
            if {![dict exists $rows $cell $where fmin_mhz]} {
                ::lutrim::fail "$name has no row $cell,$where,fmin_mhz"
            }
            lappend compared $cell $where fmin_mhz [dict get $rows $cell $where fmin_mhz] [dict get $fmin mhz]
        }
        foreach corner [dict keys [dict get $rows $cell]] {
            if {$corner ni $corners && ([storage $cell] eq "static" || $corner ne $where
                    || [dict keys [dict get $rows $cell $corner]] ne "fmin_mhz")} {
                ::lutrim::fail "$name: $cell at $corner is no corner of this run"
            }
        }
    }

    set misses {}
    foreach {cell corner figure committed measured} $compared {
        if {![agrees $figure $committed $measured]} {
            lappend misses "$cell at $corner, $figure: [shown $figure $committed] in $name against [shown $figure $measured] in this run"
        }
    }
    return [list [expr {[llength $compared] / 5}] $misses]
}

proc ::lutrim::command::compare {args} {
    variable ::lutrim::compare::fmin_log
    if {[llength $args] < 2 || [llength $args] > 4} {
        ::lutrim::fail "compare needs two cells and may take the tspc_fmin run log and the folder of tspc_toggle runs"
    }
    lassign $args first second fmin_path toggle_run
    if {$fmin_path eq ""} {
        set fmin_path [::lutrim::path {*}$fmin_log]
    }
    puts -nonewline [::lutrim::compare::write [list $first $second] $fmin_path $toggle_run]
    puts "compare: build/char/compare.csv build/char/compare.rst"
}

proc ::lutrim::command::kitcheck {args} {
    variable ::lutrim::compare::fmin_log
    if {[llength $args] < 1 || [llength $args] > 3} {
        ::lutrim::fail "kitcheck needs a comparison report and may take the tspc_fmin run log and the folder of tspc_toggle runs"
    }
    lassign $args path fmin_path toggle_run
    if {$fmin_path eq ""} {
        set fmin_path [::lutrim::path {*}$fmin_log]
    }
    lassign [::lutrim::compare::check $path $fmin_path $toggle_run] count misses
    set name [::lutrim::relative $path]
    foreach miss $misses {
        puts "differs: $miss"
    }
    if {[llength $misses] > 0} {
        ::lutrim::fail "[llength $misses] of $count figures in $name differ from this run by more than 1 % (a time by more than 1 % and 0.5 ps)"
    }
    puts "kitcheck: $count figures in $name agree with this run within 1 % (a time within 1 % or 0.5 ps)"
}
