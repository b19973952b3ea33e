namespace eval ::lutrim::bench {
    # what signoff sets for a command bench
    variable needs {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP}
    # kit devices that a deck may place beside the cells, such as the follower that drives an L2 input
    variable kit_devices {npn13g2 rppd rsil}
    # ngspice lines that void a run
    variable failure {(?i)^\s*error|^\s*meas\S*\s.*failed|^warning from checkvalid|simulation interrupted|no simulations run|timestep too small}
}

::lutrim::register bench "bench TEMPLATE CELL" \
    "write benches/TEMPLATE.sp for CELL into \$SIGNOFF_DIR, run ngspice there and print its log"
::lutrim::register decks "decks TEMPLATE ..." \
    "run each benches/TEMPLATE.sp in turn on \$SIGNOFF_NETLIST in \$SIGNOFF_DIR and print their logs"

proc ::lutrim::bench::environment {} {
    variable needs
    set found [dict create]
    foreach name $needs {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            ::lutrim::fail "$name is not set (bench runs as a signoff command bench)"
        }
        dict set found $name $::env($name)
    }
    return $found
}

# the names that a deck's x lines instantiate
proc ::lutrim::bench::instantiated {text} {
    set text [regsub -all {\n\+} $text " "]
    set names {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x\S*\s} $line]} {
            continue
        }
        set words [lmap word [lrange $line 1 end] {
            if {[string first = $word] >= 0} continue
            set word
        }]
        set name [lindex $words end]
        if {$name ne "" && $name ni $names} {
            lappend names $name
        }
    }
    return $names
}

proc ::lutrim::bench::defined {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names $name
    }
    return $names
}

# @cell@, @version@ and every key of the version's sizing point
proc ::lutrim::bench::fill {text cell} {
    if {![regexp {^(.+)_([lmh])$} $cell -> base version]} {
        ::lutrim::fail "cell $cell has no version suffix _l, _m or _h"
    }
    set values [dict create cell $cell version $version]
    dict for {key value} [::lutrim::layout::sizes $base $version] {
        dict set values $key $value
    }
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Za-z_][A-Za-z0-9_]*@} $text left]} {
        ::lutrim::fail "no value for $left in the sizes of $cell"
    }
    return $text
}

proc ::lutrim::bench::deck {template cell settings} {
    set lines [template_lines $template]
    set body [fill [join [lrange $lines 1 end] \n] $cell]
    set netlist [dict get $settings SIGNOFF_NETLIST]
    if {$cell ni [defined [::lutrim::read_file netlist $netlist]]} {
        ::lutrim::fail "[::lutrim::relative $netlist] holds no subcircuit $cell"
    }
    return [assemble $template $cell $body $settings]
}

proc ::lutrim::bench::template_lines {template} {
    set lines [split [::lutrim::read_file "bench template" $template] \n]
    if {![string match "\\**" [lindex $lines 0]]} {
        ::lutrim::fail "[::lutrim::relative $template] has no title line"
    }
    return $lines
}

# the title naming the run, the corner's header, the netlist that signoff passes in and every
# other cell the body instantiates from build/extracted
proc ::lutrim::bench::assemble {template what body settings} {
    variable kit_devices
    set netlist [dict get $settings SIGNOFF_NETLIST]
    set cells [defined [::lutrim::read_file netlist $netlist]]

    # cells around the one under test come from signoff extract's netlists
    set includes [list [dict get $settings SIGNOFF_HEADER] $netlist]
    foreach name [instantiated $body] {
        if {$name in $cells || [string tolower $name] in $kit_devices} {
            continue
        }
        set path [::lutrim::path build extracted $name.spice]
        if {![file isfile $path]} {
            ::lutrim::fail "no netlist of $name ([::lutrim::relative $path]); run signoff extract first"
        }
        lappend includes $path
    }

    set title [format "* run at %s, %s V, %s C (corner %s), %s from %s" \
        [dict get $settings SIGNOFF_PROCESS] [dict get $settings SIGNOFF_VDD] \
        [dict get $settings SIGNOFF_TEMP] [dict get $settings SIGNOFF_CORNER] \
        $what [::lutrim::relative $template]]
    set out [list $title]
    foreach path $includes {
        lappend out ".include $path"
    }
    lappend out $body
    return [join $out \n]
}

proc ::lutrim::bench::check_log {text {pattern ""}} {
    variable failure
    if {$pattern eq ""} {
        set pattern $failure
    }
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[regexp $pattern $line]} {
            ::lutrim::fail "ngspice log line $index: [string trim $line]"
        }
    }
    if {![regexp -line {^Circuit: } $text]} {
        ::lutrim::fail "ngspice read no circuit"
    }
}

proc ::lutrim::command::bench {args} {
    if {[llength $args] != 2} {
        ::lutrim::fail "bench takes a template name and a cell"
    }
    lassign $args name cell
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        ::lutrim::fail "bench template name '$name' is not a name"
    }
    set settings [::lutrim::bench::environment]
    set template [::lutrim::path benches $name.sp]
    set text [::lutrim::bench::deck $template $cell $settings]

    puts -nonewline [::lutrim::bench::run [dict get $settings SIGNOFF_DIR] run $text]
}

# One deck in folder as NAME.sp, its log as NAME.log and ngspice's notes on standard error as
# NAME.err, because they are unbuffered and would break into the printed figures in one file.
# Returns both, and fails on a failed run or a failing line.
proc ::lutrim::bench::run {folder name text} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set notes [file join $folder $name.err]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    set status [catch {exec ngspice -b $deck > $log 2> $notes < /dev/null} message]
    set output ""
    foreach path [list $log $notes] {
        if {[file exists $path]} {
            append output [::lutrim::read_file "ngspice log" $path]
        }
    }
    if {$status} {
        puts -nonewline $output
        ::lutrim::fail "ngspice failed on [::lutrim::relative $deck]: [::lutrim::first_line $message]"
    }
    if {[catch {check_log $output} problem]} {
        puts -nonewline $output
        error $problem
    }
    return $output
}

# decks that share one bench's figure, run one after the other on the cells that signoff passes
# in; their logs are printed in order and kept together as run.log
proc ::lutrim::command::decks {args} {
    if {[llength $args] == 0} {
        ::lutrim::fail "decks needs one or more template names"
    }
    if {[llength [lsort -unique $args]] != [llength $args]} {
        ::lutrim::fail "decks names a template twice"
    }
    set settings [::lutrim::bench::environment]
    set folder [dict get $settings SIGNOFF_DIR]
    set logs ""
    foreach name $args {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            ::lutrim::fail "bench template name '$name' is not a name"
        }
        set template [::lutrim::path benches $name.sp]
        set lines [::lutrim::bench::template_lines $template]
        set text [::lutrim::bench::assemble $template "the cells passed in" [join [lrange $lines 1 end] \n] $settings]
        set output [::lutrim::bench::run $folder $name $text]
        puts -nonewline $output
        append logs $output
    }
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $logs
    close $channel
}
