namespace eval ::lutrim::slew {
    # the clock pin of each cell that the slew bench drives
    variable clock_pins {tspc_div2_1 CLK}
}

::lutrim::register slew "slew CELL" \
    "run as a signoff command bench: benches/tspc_slew.sp for CELL with CLK ramps at the largest CLK max_transition of the committed Liberty files"

# the body of the first group 'KIND (NAME) { ... }' of a Liberty text, comments dropped
proc ::lutrim::slew::group {text kind name} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    if {![regexp {^[A-Za-z0-9_]+$} $name]
            || ![regexp -indices "(?:^|\[\\s\{;\])$kind\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\\{" $text span]} {
        return -code error "no $kind ($name) group"
    }
    set start [expr {[lindex $span 1] + 1}]
    set depth 1
    set length [string length $text]
    for {set index $start} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $start [expr {$index - 1}]]
                }
            }
        }
    }
    return -code error "the $kind ($name) group is not closed"
}

# max_transition of a pin of a cell in one Liberty text, in the library's time unit
proc ::lutrim::slew::pin_transition {text cell pin} {
    set body [group [group $text cell $cell] pin $pin]
    # the pin's own attribute, not one inside a timing or power group below it
    set own $body
    while {[regexp -indices {\{[^\{\}]*\}} $own span]} {
        set own [string replace $own {*}$span " "]
    }
    set found [regexp -all -inline {(?:^|[\s;])max_transition\s*:\s*([^;\s]+)\s*;} $own]
    if {[llength $found] == 0} {
        return -code error "pin $pin of $cell has no max_transition"
    }
    if {[llength $found] > 2} {
        return -code error "pin $pin of $cell has max_transition twice"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value <= 0} {
        return -code error "max_transition of pin $pin of $cell is not a positive number ($value)"
    }
    return $value
}

# The largest max_transition of the pin over Liberty files, with the file that gives it, so
# that the bench drives the slowest edge that any of the libraries allows.
proc ::lutrim::slew::largest {cell pin paths} {
    if {[llength $paths] == 0} {
        ::lutrim::fail "no Liberty file to read max_transition from"
    }
    set best ""
    set from ""
    foreach path $paths {
        set text [::lutrim::read_file Liberty $path]
        if {![regexp {time_unit\s*:\s*"1ns"\s*;} $text]} {
            ::lutrim::fail "[::lutrim::relative $path] does not give time in ns"
        }
        if {[catch {pin_transition $text $cell $pin} value]} {
            ::lutrim::fail "[::lutrim::relative $path]: $value"
        }
        if {$best eq "" || $value > $best} {
            set best $value
            set from $path
        }
    }
    return [list $best $from]
}

# The slew of lutrim char's grid after a max_transition, or twice the last, as the grid nearly
# doubles from step to step. A max_transition off the grid was not written by lutrim char.
proc ::lutrim::slew::past {slew} {
    set grid $::lutrim::char::slews
    set index [lsearch -exact -real $grid $slew]
    if {$index < 0} {
        ::lutrim::fail "max_transition $slew ns is not a slew of lutrim char's grid ([join $grid {, }] ns)"
    }
    if {$index == [llength $grid] - 1} {
        return [expr {2 * $slew}]
    }
    return [lindex $grid $index+1]
}

proc ::lutrim::slew::libraries {} {
    return [lmap {corner settings} $::lutrim::char::corners {
        ::lutrim::path lib [dict get $settings library].lib
    }]
}

proc ::lutrim::command::slew {args} {
    variable ::lutrim::slew::clock_pins
    if {[llength $args] != 1} {
        ::lutrim::fail "slew takes one cell"
    }
    set cell [lindex $args 0]
    if {![dict exists $clock_pins $cell]} {
        ::lutrim::fail "no clock pin known for $cell (known: [join [dict keys $clock_pins] {, }])"
    }
    set settings [::lutrim::bench::environment]
    lassign [::lutrim::slew::largest $cell [dict get $clock_pins $cell] [::lutrim::slew::libraries]] slew from
    set template [::lutrim::path benches tspc_slew.sp]
    set lines [::lutrim::bench::template_lines $template]
    set past [::lutrim::slew::past $slew]
    set body [string map [list @cell@ $cell @slew@ $slew @past@ $past @library@ [file tail $from]] [join [lrange $lines 1 end] \n]]
    if {[regexp {@[A-Za-z_][A-Za-z0-9_]*@} $body left]} {
        ::lutrim::fail "no value for $left in [::lutrim::relative $template]"
    }
    set netlist [dict get $settings SIGNOFF_NETLIST]
    if {$cell ni [::lutrim::bench::defined [::lutrim::read_file netlist $netlist]]} {
        ::lutrim::fail "[::lutrim::relative $netlist] holds no subcircuit $cell"
    }
    set text [::lutrim::bench::assemble $template $cell $body $settings]
    puts -nonewline [::lutrim::bench::run [dict get $settings SIGNOFF_DIR] run $text]
}
