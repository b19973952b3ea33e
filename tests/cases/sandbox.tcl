namespace eval ::sandbox {
    variable tests [file dirname [file dirname [file normalize [info script]]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable count 0
    variable stubbed {}
}

# copy of the tree without build/ and .git, under the real build/tests
proc ::sandbox::make {{name copy}} {
    variable root
    variable cases
    variable count
    variable stubbed

    set copy [file join $root build tests $name.[pid].[incr count]]
    file delete -force $copy
    file mkdir $copy
    foreach entry [glob -nocomplain -directory $root * .*] {
        set tail [file tail $entry]
        if {$tail in {. .. .git build}} {
            continue
        }
        file copy $entry $copy
    }

    # the stub stands in only where the tree lacks the real file
    set stubbed {}
    foreach {from to} {layout.tcl lutrim/layout.tcl cml_buf.tcl layout/cml_buf.tcl} {
        if {![file exists [file join $copy $to]]} {
            file mkdir [file dirname [file join $copy $to]]
            file copy [file join $cases stub $from] [file join $copy $to]
            lappend stubbed $to
        }
    }
    return $copy
}

proc ::sandbox::stubbed {} {
    variable stubbed
    return $stubbed
}

proc ::sandbox::remove {copy} {
    file delete -force $copy
}

proc ::sandbox::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::sandbox::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# earlier views that a failed build must leave alone
proc ::sandbox::placeholders {copy cell} {
    set marks {}
    foreach view {gds lef} {
        set text "earlier $view of $cell, [clock clicks]\n"
        write [file join $copy build $view $cell.$view] $text
        lappend marks $view $text
    }
    return $marks
}

proc ::sandbox::untouched {copy cell marks} {
    dict for {view text} $marks {
        set path [file join $copy build $view $cell.$view]
        if {![file exists $path] || [read $path] ne $text} {
            return 0
        }
    }
    return 1
}

# run the copy's lutrim; options -unset NAMES, -env DICT, -path FOLDERS
proc ::sandbox::run {copy args} {
    set unset {}
    set environment {}
    set folders {}
    while {[string match -* [lindex $args 0]]} {
        set args [lassign $args option value]
        switch -- $option {
            -unset {set unset $value}
            -env {set environment $value}
            -path {set folders $value}
            -- {set args [linsert $args 0 $value]; break}
            default {error "sandbox::run: unknown option $option"}
        }
    }

    set changed [lsort -unique [list {*}$unset {*}[dict keys $environment] PATH]]
    set saved {}
    foreach name $changed {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    foreach name $unset {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $environment {
        set ::env($name) $value
    }
    if {[llength $folders] > 0} {
        set ::env(PATH) [join [list {*}$folders $::env(PATH)] :]
    }

    close [file tempfile out lutrim.out]
    close [file tempfile err lutrim.err]
    set status 0
    try {
        exec [info nameofexecutable] [file join $copy bin lutrim] {*}$args >$out 2>$err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        foreach name $changed {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    set result [dict create status $status stdout [read $out] stderr [read $err]]
    file delete $out $err
    return $result
}

# the single stderr line of a failed run, or what was wrong with it
proc ::sandbox::error_line {result} {
    set text [dict get $result stderr]
    set lines [split [string trimright $text \n] \n]
    if {[dict get $result status] == 0} {
        return "exit status 0, stderr: $text"
    }
    if {[llength $lines] != 1 || ![string match "lutrim: *" [lindex $lines 0]]} {
        return "[llength $lines] stderr lines: $text"
    }
    return [lindex $lines 0]
}
