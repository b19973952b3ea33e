namespace eval ::lutrim::stages {
    # signoff's check groups by stage of the CI budget
    variable groups {
        "drawn checks and logic" {lock drc abutment lvs pex lef original rebuilt logic}
        "own benches and spec rows" {spec goals}
        "Liberty and arcs" {liberty arcs}
        "routed block" {routed}
        "faults" {faults}
    }
    # a whole make test on eight cores, in seconds
    variable budget {wall 900 cpu 3600 cores 8}
}

::lutrim::register stages "stages OUTPUT TIME \[STAGE=TIME ...\]" \
    "wall and CPU seconds (TIME, 'WALL CPU') of the stages outside signoff and of a signoff run by check group"
::lutrim::register budget "budget WALL CPU CORES" \
    "wall and CPU seconds of a whole make test beside the CI budget"

# {wall cpu} from 'WALL CPU', as the Makefile writes build/stages/NAME
proc ::lutrim::stages::read_time {what text} {
    set number {[0-9]+(?:\.[0-9]+)?}
    if {![regexp "^\\s*($number)\\s+($number)\\s*\$" $text -> wall cpu]} {
        ::lutrim::fail "$what: no wall and CPU seconds in '$text'"
    }
    return [list $wall $cpu]
}

# the run's name and seconds by group, from the lines 'WORD  GROUP  ..., N s' of a signoff output
proc ::lutrim::stages::read_groups {path} {
    set text [::lutrim::read_file "signoff output" $path]
    set name ""
    set seconds [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        # what the run's shell printed before signoff's own first line is no check group
        if {$name eq ""} {
            regexp {^signoff \S+: (\S+) \(} $line -> name
            continue
        }
        if {![regexp {^(PASS|OPEN|FAIL|N/A|ERROR)\s+(\S+)\s+(.*)$} $line -> word group rest]} {
            continue
        }
        if {[dict exists $seconds $group]} {
            ::lutrim::fail "[::lutrim::relative $path]:$index: group $group reported twice"
        }
        if {[regexp {, ([0-9]+) s$} $rest -> time]} {
            dict set seconds $group $time
        } elseif {$word eq "N/A"} {
            dict set seconds $group 0
        } else {
            ::lutrim::fail "[::lutrim::relative $path]:$index: $group $word with no time"
        }
    }
    if {$name eq ""} {
        ::lutrim::fail "[::lutrim::relative $path]: no line 'signoff VERSION: NAME (...)'"
    }
    return [list $name $seconds]
}

proc ::lutrim::stages::sum {seconds} {
    variable groups
    set known [concat {*}[dict values $groups]]
    dict for {group time} $seconds {
        if {$group ni $known} {
            ::lutrim::fail "signoff group $group belongs to no stage"
        }
    }
    set stages {}
    dict for {stage members} $groups {
        set total 0
        set found 0
        foreach group $members {
            if {[dict exists $seconds $group]} {
                incr total [dict get $seconds $group]
                incr found
            }
        }
        if {$found == 0} {
            ::lutrim::fail "the signoff output reports no group of stage '$stage' ([join $members {, }])"
        }
        lappend stages $stage $total
    }
    return $stages
}

proc ::lutrim::stages::line {label wall cpu} {
    return [format "%-38s %6.0f s wall %7.0f s CPU" $label $wall $cpu]
}

proc ::lutrim::command::stages {args} {
    if {[llength $args] < 2} {
        ::lutrim::fail "stages needs a saved signoff output and the wall and CPU seconds of its run"
    }
    set args [lassign $args path run]
    set outside {}
    foreach word $args {
        if {![regexp {^([^=]+)=(.*)$} $word -> stage time]} {
            ::lutrim::fail "stages takes STAGE='WALL CPU', not '$word'"
        }
        lappend outside $stage [::lutrim::stages::read_time "stage $stage" $time]
    }
    lassign [::lutrim::stages::read_groups $path] name seconds
    set run [::lutrim::stages::read_time "signoff run $name" $run]
    set inside [::lutrim::stages::sum $seconds]

    foreach {stage time} $outside {
        puts [::lutrim::stages::line "stage $stage" {*}$time]
    }
    puts [::lutrim::stages::line "signoff run $name" {*}$run]
    # signoff runs its check groups side by side and times each only by the clock
    foreach {stage wall} $inside {
        puts [format "  %-36s %6.0f s wall, CPU not given by signoff" $stage $wall]
    }
}

proc ::lutrim::command::budget {args} {
    variable ::lutrim::stages::budget
    if {[llength $args] != 3} {
        ::lutrim::fail "budget needs the wall and CPU seconds of make test and the number of cores"
    }
    lassign $args wall cpu cores
    lassign [::lutrim::stages::read_time "make test" "$wall $cpu"] wall cpu
    if {![regexp {^[1-9][0-9]*$} $cores]} {
        ::lutrim::fail "budget needs a number of cores, not '$cores'"
    }

    puts [format "%s (%.1f min, %.1f CPU-min on %d cores)" [::lutrim::stages::line "make test" $wall $cpu] \
        [expr {$wall / 60.0}] [expr {$cpu / 60.0}] $cores]
    puts [format "%s (%.0f min, %.0f CPU-min on %d cores)" \
        [::lutrim::stages::line "budget" [dict get $budget wall] [dict get $budget cpu]] \
        [expr {[dict get $budget wall] / 60.0}] [expr {[dict get $budget cpu] / 60.0}] [dict get $budget cores]]

    set over {}
    if {$cores == [dict get $budget cores] && $wall > [dict get $budget wall]} {
        lappend over wall
    }
    if {$cpu > [dict get $budget cpu]} {
        lappend over CPU
    }
    set verdict [expr {[llength $over] ? "over its budget in [join $over { and }] time" : "within its budget"}]
    if {$cores != [dict get $budget cores]} {
        append verdict ", with wall time not judged on $cores cores"
    }
    puts "make test is $verdict"
}
