package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set realLayout [expr {[file exists [file join $::sandbox::root layout cml_buf_array.tcl]]}]
testConstraint realLayout $realLayout

test array-listed-last {the arrays are listed after the cells they are drawn from} -setup {
    set copy [sandbox::make]
} -body {
    set result [sandbox::run $copy cells]
    lrange [split [string trim [dict get $result stdout]] \n] end-2 end
} -cleanup {
    sandbox::remove $copy
} -result {cml_and2_array cml_buf_array cml_div2_chain}

test array-needs-parts {an array whose parts are not built is one error line} -setup {
    set copy [sandbox::make]
} -body {
    set result [sandbox::run $copy build cml_buf_array]
    list [dict get $result status] [string trim [dict get $result stderr]] \
        [file exists [file join $copy build gds cml_buf_array.gds]]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: cml_buf_array: layout: part cml_buf_l of cml_buf_array has no build/gds/cml_buf_l.gds; build it first} 0}

test array-one-part {an array of one part is refused} -setup {
    set copy [sandbox::make]
    sandbox::write [file join $copy sizing cml_buf_array.tcl] "set parts {cml_buf_m}\n"
} -body {
    set result [sandbox::run $copy build cml_buf_array]
    list [dict get $result status] [string trim [dict get $result stderr]]
} -cleanup {
    sandbox::remove $copy
} -match glob -result {1 {lutrim: cml_buf_array: layout: */sizing/cml_buf_array.tcl names fewer than two parts}}

test array-garbled {a parts file that does not read is one error line} -setup {
    set copy [sandbox::make]
    sandbox::write [file join $copy sizing cml_buf_array.tcl] "set parts \{cml_buf_m\n"
} -body {
    set result [sandbox::run $copy build cml_buf_array]
    list [dict get $result status] [string match "lutrim: cml_buf_array: layout: *does not read*" [string trim [dict get $result stderr]]]
} -cleanup {
    sandbox::remove $copy
} -result {1 1}

test array-build {the array is drawn from its built parts, as wide as they are together} -constraints realLayout -setup {
    set copy [sandbox::make]
} -body {
    set result [sandbox::run $copy build all]
    set lef [sandbox::read [file join $copy build lef cml_buf_array.lef]]
    set and2 [sandbox::read [file join $copy build lef cml_and2_array.lef]]
    set pins [regexp -all -inline -line {^\s*PIN (\S+)$} $and2]
    set pins [lmap {line name} $pins {set name}]
    list [dict get $result status] [regexp {SIZE 73.440 BY 18.900 ;} $lef] [regexp {PIN Y4_N\M} $lef] \
        [regexp {CLASS BLOCK} $lef] [regexp {SIZE 197.760 BY 18.900 ;} $and2] [lrange $pins 0 9]
} -cleanup {
    sandbox::remove $copy
} -result {0 1 1 1 1 {A1 A1_N Y1 Y1_N A2 A2_N B2 B2_N Y2 Y2_N}}

cleanupTests
