namespace eval ::lutrim::compare {
    # a dynamic cell loses its state below the lowest clock frequency of signoff's tspc_fmin bench
    variable storage {tspc_dff_1 dynamic sg13g2_dfrbp_1 static}
    variable corners {tt ss}
    variable fmin_log {build signoff tspc spec tspc_fmin fh run.log}
    variable fmin_temp 125
}

::lutrim::register compare "compare CELL CELL \[FMIN_LOG\]" \
    "datasheet figures of two characterised cells at tt and ss side by side, into build/char/compare.rst"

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
    return [dict create mhz $mhz corner $corner vdd $vdd temp $temp path $path written $written]
}

proc ::lutrim::compare::table {cells fmin_path} {
    variable corners
    variable fmin_temp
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
            if {[catch {::lutrim::char::datasheet_row $cell $corner $results} row]} {
                ::lutrim::fail "$cell at $corner: [::lutrim::first_line $row]"
            }
            dict lappend runs [record $cell $corner] "$cell at $corner"
            lappend rows $row
        }
    }

    set notes {}
    set entries [dict create]
    foreach cell $cells {
        if {[storage $cell] eq "static"} {
            dict set entries $cell static
            lappend notes "``$cell`` is static and holds data with the clock stopped."
            continue
        }
        set fmin [fmin $fmin_path]
        dict set entries $cell "[format %.3g [dict get $fmin mhz]] MHz"
        lappend notes [format "fmin of ``%s`` is the lowest clock frequency at which it still holds data, fmin_mhz of ``%s`` (run at %s, %s V, %s C, written %s)." \
            $cell [::lutrim::relative $fmin_path] [dict get $fmin corner] [dict get $fmin vdd] [dict get $fmin temp] [dict get $fmin written]]
    }
    set rows [lmap row $rows {
        linsert $row end [dict get $entries [lindex $row 0]]
    }]

    set sources {}
    dict for {record parts} $runs {
        set source [format "``%s`` on %s at commit %s" [dict get $record command] [dict get $record date] [dict get $record commit]]
        if {[dict size $runs] > 1} {
            append source " ([join $parts {, }])"
        }
        lappend sources $source
    }
    set header [linsert $::lutrim::char::datasheet_header end "fmin $fmin_temp C"]
    set text "From [join $sources {; from }]. [join $notes { }]"
    return "[wrap $text]\n\n[::lutrim::char::grid $header $rows]"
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

proc ::lutrim::command::compare {args} {
    variable ::lutrim::compare::fmin_log
    if {[llength $args] < 2 || [llength $args] > 3} {
        ::lutrim::fail "compare needs two cells and may take the tspc_fmin run log"
    }
    lassign $args first second fmin_path
    if {$fmin_path eq ""} {
        set fmin_path [::lutrim::path {*}$fmin_log]
    }
    set text [::lutrim::compare::table [list $first $second] $fmin_path]
    set path [::lutrim::path build char compare.rst]
    ::lutrim::char::write $path $text
    puts -nonewline $text
    puts "compare: [::lutrim::relative $path]"
}
