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

test stages-saved {the saved run's groups add up by stage, after the stages timed outside} -body {
    stages $saved "build and extract=11" tests=40
} -result [list 0 [join {
    "stage build and extract               11 s"
    "stage tests                           40 s"
    "stage drawn checks and logic          18 s"
    "stage own benches and spec rows       35 s"
    "stage Liberty and arcs                 0 s"
    "stage routed block                     0 s"
    "stage faults                           5 s"
} \n]]

test stages-no-time {a group that ran but gives no time fails} -body {
    stages [output_with {OPEN  spec *} {OPEN  spec         7 of 17 items passed}]
} -match glob -result {1 {lutrim: *:*: spec OPEN with no time}}

test stages-twice {a group reported twice fails} -body {
    set path [output_with {PASS  faults *} ""]
    sandbox::write $path "[sandbox::read $path]\nPASS  faults       1 of 1 items passed, 5 s\nPASS  faults       1 of 1 items passed, 5 s\n"
    stages $path
} -match glob -result {1 {lutrim: *: group faults reported twice}}

test stages-unknown-group {a group that belongs to no stage fails} -body {
    stages [output_with {N/A   goals *} {PASS  timing       2 of 2 items passed, 3 s}]
} -result {1 {lutrim: signoff group timing belongs to no stage}}

test stages-missing-stage {an output without the spec and goals groups fails} -body {
    stages [output_with {OPEN  spec *} "" {N/A   goals *} ""]
} -match glob -result {1 {lutrim: the signoff output reports no group of stage 'own benches and spec rows' (spec, goals)}}

test stages-missing-file {an output that is not there fails} -body {
    stages [file join $scratch none.out]
} -match glob -result {1 {lutrim: no signoff output *none.out}}

test stages-bad-word {a stage timed outside without seconds fails} -body {
    stages $saved "build and extract="
} -result {1 {lutrim: stages takes STAGE=SECONDS, not 'build and extract='}}

file delete -force $scratch
cleanupTests
