namespace eval ::lutrim::stages {
    # signoff's check groups by stage of the CI budget
    variable groups {
        "drawn checks and logic" {lock drc abutment lvs pex lef original rebuilt logic}
        "own benches and spec rows" {spec goals}
        "Liberty and arcs" {liberty arcs}
        "routed block" {routed}
        "faults" {faults}
    }
}

::lutrim::register stages "stages SIGNOFF_OUTPUT \[STAGE=SECONDS ...\]" \
    "print the time of each CI stage from a saved signoff output and the stages timed outside it"

# seconds by group, from the lines 'WORD  GROUP  ..., N s' of a signoff output
proc ::lutrim::stages::read_groups {path} {
    set text [::lutrim::read_file "signoff output" $path]
    set seconds [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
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
    return $seconds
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

proc ::lutrim::command::stages {args} {
    if {[llength $args] == 0} {
        ::lutrim::fail "stages needs a saved signoff output"
    }
    set args [lassign $args path]
    set outside {}
    foreach word $args {
        if {![regexp {^([^=]+)=([0-9]+)$} $word -> stage time]} {
            ::lutrim::fail "stages takes STAGE=SECONDS, not '$word'"
        }
        lappend outside $stage $time
    }
    set stages [concat $outside [::lutrim::stages::sum [::lutrim::stages::read_groups $path]]]
    foreach {stage time} $stages {
        puts [format "stage %-28s %5d s" $stage $time]
    }
}
