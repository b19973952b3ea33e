set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
cd $root

set files [lsort [glob -nocomplain -directory $tests *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $tests [file rootname [file tail $name]].test}]
}
if {[llength $files] == 0} {
    puts "no test files in $tests"
    puts "0 passed, 0 failed"
    exit 1
}

set passed 0
set failed 0
set skipped 0
set skips {}
set unread {}

# one child each, so a file that crashes cannot hide the others
foreach file $files {
    set name [file tail $file]
    if {![file isfile $file]} {
        puts "$name: no such test file"
        lappend unread $name
        incr failed
        continue
    }

    set counts {}
    set channel [open |[list [info nameofexecutable] $file -verbose {body error skip} 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set counts [list $total $pass $skip $fail]
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> test constraint]} {
            lappend skips "$name $test ($constraint)"
        }
    }
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error {message} {
        set status "error: $message"
    }

    if {[llength $counts] == 0} {
        puts "$name: no counts read (exit status $status), counted as one failure"
        lappend unread $name
        incr failed
        continue
    }
    lassign $counts total pass skip fail
    if {$pass + $skip + $fail != $total} {
        puts "$name: counts do not add up ($total total), counted as one failure"
        lappend unread $name
        incr fail
    }
    if {$status ne "0" && $fail == 0} {
        puts "$name: exit status $status with no failed test, counted as one failure"
        lappend unread $name
        incr fail
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}

puts ""
foreach skip $skips {
    puts "skipped: $skip"
}
puts "$skipped skipped"
if {[llength $unread] > 0} {
    puts "unreadable or crashed: [join [lsort -unique $unread] {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
