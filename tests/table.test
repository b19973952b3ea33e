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

proc with_tail {copy bench folder value} {
    set log [file join $copy cml_central.sim.$bench spec $bench $folder run.log]
    set text [sandbox::read $log]
    if {![regsub -line {^tail_ma = \S+$} $text "tail_ma = $value" text]} {
        error "$log has no tail_ma line"
    }
    sandbox::write $log $text
}

test emitter-limit {1 mA through one emitter passes and 1.001 mA fails, for one and three emitters} -setup {
    set copy [file join $scratch runs]
} -body {
    set results {}
    foreach {bench value} {cml_buf_m 1.000 cml_buf_m 1.001 cml_buf_h 3.000 cml_buf_h 3.003} {
        file delete -force $copy
        file copy $runs $copy
        with_tail $copy $bench fh_temp_125_vdd_2.625 $value
        lappend results [catch {::lutrim::table::write $copy [file join $scratch out.rst]} message]
    }
    lappend results $message
} -result {0 1 0 1 {an emitter carries more than 1.0 mA: cml_buf_h at fh (1.001 mA)}}

test table-unknown-corner {a corner the table does not hold fails} -body {
    list [catch {::lutrim::table::row $runs cml_buf_m ff} message] $message
} -result {1 {no corner ff in the table}}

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
