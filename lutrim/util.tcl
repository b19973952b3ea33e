namespace eval ::lutrim {
    variable root
    variable commands [dict create]
}

namespace eval ::lutrim::command {}

proc ::lutrim::fail {message} {
    return -code error -errorcode {LUTRIM USAGE} $message
}

proc ::lutrim::path {args} {
    variable root
    return [file join $root {*}$args]
}

proc ::lutrim::relative {path} {
    variable root
    set prefix [file normalize $root]/
    set path [file normalize $path]
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# a text input, or one error line naming what is missing
proc ::lutrim::read_file {what path} {
    if {![file isfile $path]} {
        fail "no $what [relative $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# every tool of a list on PATH, or one error line naming the first that is not
proc ::lutrim::need_tools {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            fail "$tool not found on PATH"
        }
    }
}

proc ::lutrim::first_line {message} {
    foreach line [split $message \n] {
        set line [string trim $line]
        if {$line ne ""} {
            return $line
        }
    }
    return "error with no message"
}

# command table, so other files can add a command with its help line
proc ::lutrim::register {name usage summary} {
    variable commands
    dict set commands $name [list $usage $summary]
}
