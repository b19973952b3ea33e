package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set runs [file join $::sandbox::root tests fixtures table]
set scratch [file join $::sandbox::root build tests table.[pid]]
file mkdir $scratch

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

test table-fixture {the table of the committed runs is the committed table} -body {
    set out [file join $scratch cells.rst]
    ::lutrim::table::write $runs $out
    expr {[sandbox::read $out] eq [sandbox::read [file join $runs cells.rst]]}
} -result 1

test table-smaller-swing {the table takes the smaller swing, whichever output it is on} -setup {
    set copy [file join $scratch runs]
    file delete -force $copy
    file copy $runs $copy
    set log [file join $copy cml_central.sim.cml_buf_m spec cml_buf_m tt_temp_25_vdd_2.5 run.log]
    set text [sandbox::read $log]
} -body {
    sandbox::write $log [string map {"swing_mv = 2.8275000000e+02" "swing_mv = 2.6000000000e+02"} $text]
    set first [lindex [::lutrim::table::row $copy cml_buf_m tt] 0]
    sandbox::write $log [string map {"swing_mv = 2.8325900000e+02" "swing_mv = 2.6000000000e+02"} $text]
    set second [lindex [::lutrim::table::row $copy cml_buf_m tt] 0]
    list $first $second
} -result {260.0 260.0}

test table-missing-run {a missing run fails} -setup {
    set copy [file join $scratch runs]
    file delete -force $copy
    file copy $runs $copy
    file delete [file join $copy cml_central.sim.cml_buf_h spec cml_buf_h ss_temp_125_vdd_2.375 run.log]
} -body {
    list [catch {::lutrim::table::write $copy [file join $scratch out.rst]} message] $message
} -match glob -result {1 {no run log *cml_buf_h/ss_temp_125_vdd_2.375/run.log}}

test table-wrong-corner {a run whose log names another corner fails} -setup {
    set copy [file join $scratch runs]
    file delete -force $copy
    file copy $runs $copy
    set from [file join $copy cml_central.sim.cml_buf_l spec cml_buf_l tt_temp_25_vdd_2.5 run.log]
    file copy -force $from [file join $copy cml_central.sim.cml_buf_l spec cml_buf_l ss_temp_125_vdd_2.375 run.log]
} -body {
    list [catch {::lutrim::table::row $copy cml_buf_l ss} message] $message
} -match glob -result {1 {*run at tt, 2.5 V, 25 C, not the ss corner}}

test lef-area {the area is the LEF's SIZE} -body {
    sandbox::write [file join $scratch a.lef] "MACRO a\n  SIZE 16.320 BY 18.900 ;\nEND a\n"
    format %.3f [::lutrim::table::lef_area [file join $scratch a.lef]]
} -result 308.448

test lef-no-size {a LEF without SIZE fails} -body {
    sandbox::write [file join $scratch b.lef] "MACRO b\nEND b\n"
    list [catch {::lutrim::table::lef_area [file join $scratch b.lef]} message] $message
} -match glob -result {1 {*b.lef: no SIZE line}}

file delete -force $scratch
cleanupTests
