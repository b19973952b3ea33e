namespace eval ::lutrim {}

::lutrim::register build "build CELL ... | build all" \
    "draw each cell into build/gds/CELL.gds and build/lef/CELL.lef"
::lutrim::register cells "cells" "list the cells that can be built"
::lutrim::register help "help" "print this summary"

proc ::lutrim::main {arguments} {
    if {[catch {run $arguments} message]} {
        puts stderr "lutrim: [first_line $message]"
        return 1
    }
    return 0
}

proc ::lutrim::run {arguments} {
    variable commands

    # -kit may stand anywhere, and other options after the command are its own
    set words {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word eq "-kit"} {
            incr index
            if {$index >= [llength $arguments]} {
                fail "option -kit needs a kit name"
            }
            kit::choose [lindex $arguments $index]
        } elseif {[string match -* $word] && [llength $words] == 0} {
            fail "unknown option $word (try lutrim help)"
        } else {
            lappend words $word
        }
    }

    if {[llength $words] == 0} {
        fail "no command given (try lutrim help)"
    }
    set words [lassign $words name]
    if {![dict exists $commands $name] || [info commands ::lutrim::command::$name] eq ""} {
        fail "unknown command $name (try lutrim help)"
    }
    command::$name {*}$words
}

# versions are l, m and h for cml_buf and numbers for the row cells
proc ::lutrim::base_name {cell} {
    regsub {_([lmh]|[0-9]+)(_at)?$} $cell {} base
    return $base
}

# a cell is buildable with a schematic and a Magic script for its family
proc ::lutrim::cells {} {
    set found {}
    foreach schematic [glob -nocomplain -directory [path cells] *.cdl] {
        set cell [file rootname [file tail $schematic]]
        if {[file exists [path layout [base_name $cell].tcl]]} {
            lappend found $cell
        }
    }
    # arrays last, because they are drawn from the other cells' views
    set parts {}
    set arrays {}
    foreach cell [lsort $found] {
        if {[is_array $cell]} {
            lappend arrays $cell
        } else {
            lappend parts $cell
        }
    }
    return [concat $parts $arrays]
}

# an array of abutted cells names its parts in sizing/CELL.tcl
proc ::lutrim::is_array {cell} {
    return [file exists [path sizing $cell.tcl]]
}

proc ::lutrim::check_cell {cell} {
    if {[string match -* $cell]} {
        fail "unknown option $cell (try lutrim help)"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        fail "unknown cell '$cell' (not a cell name)"
    }
    if {![file exists [path cells $cell.cdl]]} {
        fail "unknown cell $cell (no cells/$cell.cdl)"
    }
    set script layout/[base_name $cell].tcl
    if {![file exists [path $script]]} {
        fail "unknown cell $cell (no $script)"
    }
}

proc ::lutrim::command::help {args} {
    variable ::lutrim::commands
    puts "usage: lutrim \[-kit NAME\] COMMAND ..."
    puts ""
    dict for {name entry} $commands {
        lassign $entry usage summary
        puts [format "  %-28s %s" $usage $summary]
    }
    puts ""
    puts "  -kit NAME                    process kit under \$PDK_ROOT (default ihp-sg13g2)"
}

proc ::lutrim::command::cells {args} {
    if {[llength $args] > 0} {
        ::lutrim::fail "cells takes no arguments"
    }
    foreach cell [::lutrim::cells] {
        puts $cell
    }
}

proc ::lutrim::command::build {args} {
    if {[llength $args] == 0} {
        ::lutrim::fail "build needs a cell name or all"
    }

    # names first, then the environment
    if {$args eq "all"} {
        set cells [::lutrim::cells]
        if {[llength $cells] == 0} {
            ::lutrim::fail "no buildable cell (none has both cells/CELL.cdl and layout/BASE.tcl)"
        }
    } else {
        set cells {}
        foreach cell $args {
            ::lutrim::check_cell $cell
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    ::lutrim::kit::check
    if {[info commands ::lutrim::layout::build] eq ""} {
        ::lutrim::fail "lutrim/layout.tcl defines no ::lutrim::layout::build"
    }

    foreach cell $cells {
        ::lutrim::build_cell $cell
    }
}

proc ::lutrim::build_cell {cell} {
    set work [path build tmp $cell.[pid]]
    file delete -force $work
    file mkdir $work

    set here [pwd]
    set failed [catch {::lutrim::layout::build $cell $work} message]
    cd $here
    if {$failed} {
        fail "$cell: [first_line $message]"
    }

    set results {}
    foreach {kind folder} {gds gds lef lef} {
        set file [file join $work $cell.$kind]
        if {![file isfile $file] || [file size $file] == 0} {
            fail "$cell: layout step left no [relative $file]"
        }
        lappend results $file [path build $folder $cell.$kind]
    }

    # both views are present before either replaces an earlier one
    foreach {from to} $results {
        file mkdir [file dirname $to]
        file rename -force $from $to
    }
    file delete -force $work
    puts "$cell: [relative [path build gds $cell.gds]] [relative [path build lef $cell.lef]]"
}
