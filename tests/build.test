package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set cell cml_buf_m
testConstraint realLayout [expr {
    [file exists [file join $::sandbox::root lutrim layout.tcl]] &&
    [file exists [file join $::sandbox::root layout cml_buf.tcl]]
}]

proc gds_header {path} {
    set channel [open $path rb]
    set bytes [read $channel 4]
    close $channel
    binary scan $bytes H* hex
    return "header $hex"
}

test build-cml-buf-m {the real layout step draws cml_buf_m} -constraints realLayout -setup {
    set copy [sandbox::make]
    set started [clock milliseconds]
} -body {
    set result [sandbox::run $copy build $cell]
    puts "build of $cell took [expr {([clock milliseconds] - $started) / 1000.0}] s"
    set gds [file join $copy build gds $cell.gds]
    set lef [file join $copy build lef $cell.lef]
    list [dict get $result status] [dict get $result stderr] \
        [expr {[file exists $gds] ? [gds_header $gds] : "no gds"}] \
        [expr {[file exists $lef] && [regexp "MACRO $cell\\M" [sandbox::read $lef]]}] \
        [expr {[file exists $lef] && [regexp {CLASS BLOCK} [sandbox::read $lef]]}] \
        [glob -nocomplain -directory [file join $copy build tmp] *]
} -cleanup {
    sandbox::remove $copy
} -result {0 {} {header 00060002} 1 1 {}}

cleanupTests
