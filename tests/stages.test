package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set saved [file join $::sandbox::root tests fixtures stages cml_central.out]
set scratch [file join $::sandbox::root build tests stages.[pid]]
file mkdir $scratch

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

proc stages {args} {
    set result [sandbox::run $::sandbox::root stages {*}$args]
    if {[dict get $result status] != 0} {
        return [list [dict get $result status] [sandbox::error_line $result]]
    }
    return [list 0 [string trim [dict get $result stdout]]]
}

# a copy of the saved output with lines replaced (FROM TO ...), or dropped where TO is empty
proc output_with {args} {
    set lines {}
    foreach line [split [sandbox::read $::saved] \n] {
        foreach {from to} $args {
            if {[string match $from $line]} {
                set line $to
                if {$to eq ""} break
            }
        }
        if {$line ne ""} {
            lappend lines $line
        }
    }
    set path [file join $::scratch out.[incr ::count]]
    sandbox::write $path [join $lines \n]
    return $path
}
set count 0

test stages-saved {the stages timed outside, the whole signoff run and its groups by stage} -body {
    stages $saved "412 1893.4" "build and extract=11 30.2" "tests=40 38.6"
} -result [list 0 [join {
    "stage build and extract                    11 s wall      30 s CPU"
    "stage tests                                40 s wall      39 s CPU"
    "signoff run cml_central                   412 s wall    1893 s CPU"
    "  drawn checks and logic                   18 s wall, CPU not given by signoff"
    "  own benches and spec rows                35 s wall, CPU not given by signoff"
    "  Liberty and arcs                          0 s wall, CPU not given by signoff"
    "  routed block                              0 s wall, CPU not given by signoff"
    "  faults                                    5 s wall, CPU not given by signoff"
} \n]]

test stages-after-make {signoff's lines after the output of the inner makes are found} -body {
    set path [file join $scratch after.out]
    sandbox::write $path "bin/lutrim char all\ntspc_dff_1: delay within 1 %\n[sandbox::read $saved]"
    lindex [split [lindex [stages $path "5 6" "characterise=1 2"] 1] \n] 1
} -result {signoff run cml_central                     5 s wall       6 s CPU}

test stages-before-signoff {a verdict-like line of the counter's timing run before signoff's first line is no group} -body {
    set path [file join $scratch before.out]
    sandbox::write $path "PASS tt: clock 400.0 ps, wrong N: none\nOPEN ss: clock 665.3 ps, wrong N: 7\n[sandbox::read $saved]"
    lindex [split [lindex [stages $path "5 6"] 1] \n] 1
} -result {  drawn checks and logic                   18 s wall, CPU not given by signoff}

test stages-no-time {a group that ran but gives no time fails} -body {
    stages [output_with {OPEN  spec *} {OPEN  spec         7 of 17 items passed}] "1 1"
} -match glob -result {1 {lutrim: *:*: spec OPEN with no time}}

test stages-twice {a group reported twice fails} -body {
    set path [output_with {PASS  faults *} ""]
    sandbox::write $path "[sandbox::read $path]\nPASS  faults       1 of 1 items passed, 5 s\nPASS  faults       1 of 1 items passed, 5 s\n"
    stages $path "1 1"
} -match glob -result {1 {lutrim: *: group faults reported twice}}

test stages-unknown-group {a group that belongs to no stage fails} -body {
    stages [output_with {N/A   goals *} {PASS  timing       2 of 2 items passed, 3 s}] "1 1"
} -result {1 {lutrim: signoff group timing belongs to no stage}}

test stages-missing-stage {an output without the spec and goals groups fails} -body {
    stages [output_with {OPEN  spec *} "" {N/A   goals *} ""] "1 1"
} -match glob -result {1 {lutrim: the signoff output reports no group of stage 'own benches and spec rows' (spec, goals)}}

test stages-no-name {an output without signoff's first line fails} -body {
    stages [output_with {signoff *} ""] "1 1"
} -match glob -result {1 {lutrim: *: no line 'signoff VERSION: NAME (...)'}}

test stages-missing-file {an output that is not there fails} -body {
    stages [file join $scratch none.out] "1 1"
} -match glob -result {1 {lutrim: no signoff output *none.out}}

# times as the Makefile writes them, 'WALL CPU'

foreach {name about time} {
    empty {an empty time, as from a missing file} {}
    wall-only {a wall time alone} 40
    word {a CPU time with a letter} {40 3x}
    negative {a negative wall time} {-4 3}
    three {three numbers} {40 38 2}
    minutes {a time in minutes} {0m40s 0m38s}
} {
    test stages-garbled-$name "a stage with $about fails" -body {
        stages $saved "1 1" "tests=$time"
    } -result [list 1 "lutrim: stage tests: no wall and CPU seconds in '$time'"]
}

test stages-run-missing {a signoff run without its time fails and names the run} -body {
    stages $saved ""
} -result {1 {lutrim: signoff run cml_central: no wall and CPU seconds in ''}}

test stages-no-run-time {an output alone fails} -body {
    stages $saved
} -result {1 {lutrim: stages needs a saved signoff output and the wall and CPU seconds of its run}}

test stages-bad-word {a stage without a name fails} -body {
    stages $saved "1 1" "40 38"
} -result {1 {lutrim: stages takes STAGE='WALL CPU', not '40 38'}}

test stages-makefile {the Makefile's stage_time writes the wall and the children's CPU seconds} -body {
    set folder [file join $scratch make]
    file mkdir $folder
    sandbox::write [file join $folder busy.tcl] "proc busy {} {for {set i 0} {\$i < 4000000} {incr i} {}}\nbusy\n"
    set recipe "probe: ; @start=\$\$(date +%s); [info nameofexecutable] busy.tcl; ( [info nameofexecutable] busy.tcl ) & wait; \$(call stage_time,probe)"
    exec make --no-print-directory -C $folder -f [file join $::sandbox::root Makefile] --eval $recipe probe
    set text [sandbox::read [file join $folder build stages probe]]
    list [regexp {^([0-9]+) ([0-9]+\.[0-9])\n$} $text -> wall cpu] [expr {$cpu >= 0.2}] [expr {$wall <= $cpu + 2}] \
        [glob -nocomplain -directory [file join $folder build stages] *.times]
} -result {1 1 1 {}}

# the budget of a whole make test

proc budget {args} {
    set result [sandbox::run $::sandbox::root budget {*}$args]
    if {[dict get $result status] != 0} {
        return [list [dict get $result status] [sandbox::error_line $result]]
    }
    return [list 0 [lindex [split [string trim [dict get $result stdout]] \n] end]]
}

test budget-lines {the run and the budget side by side} -body {
    set result [sandbox::run $::sandbox::root budget 1012.4 6780.6 8]
    string trim [dict get $result stdout]
} -result [join {
    "make test                                1012 s wall    6781 s CPU (16.9 min, 113.0 CPU-min on 8 cores)"
    "budget                                    900 s wall    3600 s CPU (15 min, 60 CPU-min on 8 cores)"
    "make test is over its budget in wall and CPU time"
} \n]

test budget-limits {a second either side of each limit, on eight cores} -body {
    list [budget 900 3600 8] [budget 901 3600 8] [budget 900 3601 8] [budget 899 3599 8]
} -result {{0 {make test is within its budget}} {0 {make test is over its budget in wall time}} {0 {make test is over its budget in CPU time}} {0 {make test is within its budget}}}

test budget-fewer-cores {on two cores only the CPU time is judged} -body {
    list [budget 2000 3000 2] [budget 2000 3700 2]
} -result {{0 {make test is within its budget, with wall time not judged on 2 cores}} {0 {make test is over its budget in CPU time, with wall time not judged on 2 cores}}}

test budget-garbled {a missing or garbled time or core count fails} -body {
    list [budget 900 "" 8] [budget 15m 3600 8] [budget 900 3600 0] [budget 900 3600 eight] [budget 900 3600]
} -result {{1 {lutrim: make test: no wall and CPU seconds in '900 '}} {1 {lutrim: make test: no wall and CPU seconds in '15m 3600'}} {1 {lutrim: budget needs a number of cores, not '0'}} {1 {lutrim: budget needs a number of cores, not 'eight'}} {1 {lutrim: budget needs the wall and CPU seconds of make test and the number of cores}}}

file delete -force $scratch
cleanupTests
