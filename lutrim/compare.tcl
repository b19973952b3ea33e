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

    # a committed figure agrees with the run's within a share of the run's figure, and a time
    # also within half a picosecond, as signoff's rebuilt check holds Liberty
    variable share 0.01
    variable time_floor 0.5e-12
}

::lutrim::register compare "compare CELL CELL \[FMIN_LOG\]" \
    "figures of two characterised cells at tt and ss into build/char/compare.csv, and their table into compare.rst"
::lutrim::register kitcheck "kitcheck REPORT \[FMIN_LOG\]" \
    "the library cell's rows of a comparison report against this run's results and tspc_fmin log"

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
    set path [::lutrim::path build char $corner $cell.run]
    set record [read_dict "run record of $cell at $corner" $path]
    foreach key {command date commit} {
        if {![dict exists $record $key] || [string trim [dict get $record $key]] eq ""} {
            ::lutrim::fail "[::lutrim::relative $path] names no $key"
        }
    }
    return [dict filter $record key command date commit]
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

# the report: runs and the fmin log in comment lines, then one row for each figure
proc ::lutrim::compare::report {cells fmin_path} {
    variable corners
    variable figures
    variable columns
    if {[llength $cells] != 2 || [lindex $cells 0] eq [lindex $cells 1]} {
        ::lutrim::fail "compare needs two different cells"
    }
    foreach cell $cells {
        storage $cell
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
    lappend lines "# values in s, F, J and W, fmin_mhz in MHz" [join $columns ,]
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
    return [dict create path $path runs $runs fmin $fmin rows $rows]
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
    set name [::lutrim::relative [dict get $report path]]
    set rows [dict get $report rows]
    set cells [dict keys $rows]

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
proc ::lutrim::compare::write {cells fmin_path} {
    set report [::lutrim::path build char compare.csv]
    ::lutrim::char::write $report [report $cells $fmin_path]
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
    }
    return [format %.6g $value]
}

# {count misses}: every row of the report's library cells against this run, with a line for each miss
proc ::lutrim::compare::check {path fmin_path} {
    variable corners
    variable figures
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

    set compared {}
    foreach cell $own {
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
    if {[llength $args] < 2 || [llength $args] > 3} {
        ::lutrim::fail "compare needs two cells and may take the tspc_fmin run log"
    }
    lassign $args first second fmin_path
    if {$fmin_path eq ""} {
        set fmin_path [::lutrim::path {*}$fmin_log]
    }
    puts -nonewline [::lutrim::compare::write [list $first $second] $fmin_path]
    puts "compare: build/char/compare.csv build/char/compare.rst"
}

proc ::lutrim::command::kitcheck {args} {
    variable ::lutrim::compare::fmin_log
    if {[llength $args] < 1 || [llength $args] > 2} {
        ::lutrim::fail "kitcheck needs a comparison report and may take the tspc_fmin run log"
    }
    lassign $args path fmin_path
    if {$fmin_path eq ""} {
        set fmin_path [::lutrim::path {*}$fmin_log]
    }
    lassign [::lutrim::compare::check $path $fmin_path] count misses
    set name [::lutrim::relative $path]
    foreach miss $misses {
        puts "differs: $miss"
    }
    if {[llength $misses] > 0} {
        ::lutrim::fail "[llength $misses] of $count figures in $name differ from this run by more than 1 % (a time by more than 1 % and 0.5 ps)"
    }
    puts "kitcheck: $count figures in $name agree with this run within 1 % (a time within 1 % or 0.5 ps)"
}
