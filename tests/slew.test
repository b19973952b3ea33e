package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set cases [file join $::sandbox::cases slew]

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

proc case {name} {
    return [sandbox::read [file join $::cases $name]]
}

proc fails {script} {
    list [catch {uplevel 1 $script} message] $message
}

# a copy with the two case libraries in place of the committed ones, a netlist and signoff's settings
proc slew_copy {{typ typ.lib} {slow slow.lib}} {
    set copy [sandbox::make slew]
    foreach name [list $typ $slow] library {lutrim_tspc_typ_1p20V_25C lutrim_tspc_slow_1p08V_125C} {
        file copy -force [file join $::cases $name] [file join $copy lib $library.lib]
    }
    set folder [file join $copy build run]
    sandbox::write [file join $folder cells.spice] ".subckt tspc_div2_1 Q CLK VDD VSS\n.ends tspc_div2_1\n"
    sandbox::write [file join $folder header.spice] "* header\n"
    set settings [dict create SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_CORNER fh SIGNOFF_PROCESS ff SIGNOFF_VDD 1.32 SIGNOFF_TEMP 125]
    return [list $copy $settings]
}

# reading max_transition

test slew-pin {the CLK pin's own max_transition, not one in a comment, a group below it or another pin} -body {
    ::lutrim::slew::pin_transition [case typ.lib] tspc_div2_1 CLK
} -result 0.3294

test slew-largest-both-orders {the larger of two max_transition values, whichever library holds it} -body {
    set paths [list [file join $cases typ.lib] [file join $cases slow.lib]]
    list [lindex [::lutrim::slew::largest tspc_div2_1 CLK $paths] 0] \
        [lindex [::lutrim::slew::largest tspc_div2_1 CLK [lreverse $paths]] 0] \
        [file tail [lindex [::lutrim::slew::largest tspc_div2_1 CLK $paths] 1]] \
        [file tail [lindex [::lutrim::slew::largest tspc_div2_1 CLK [lreverse $paths]] 1]]
} -result {0.6408 0.6408 slow.lib slow.lib}

test slew-largest-close {values a step of the last digit apart, in both orders} -body {
    set first [string map {0.3294 0.32941} [case typ.lib]]
    set copy [sandbox::make slew]
    set a [file join $copy a.lib]
    set b [file join $copy b.lib]
    sandbox::write $a $first
    sandbox::write $b [case typ.lib]
    list [lindex [::lutrim::slew::largest tspc_div2_1 CLK [list $a $b]] 0] \
        [lindex [::lutrim::slew::largest tspc_div2_1 CLK [list $b $a]] 0]
} -cleanup {
    sandbox::remove $copy
} -result {0.32941 0.32941}

test slew-no-value {a pin with no max_transition of its own fails} -body {
    fails {::lutrim::slew::pin_transition [case typ.lib] tspc_dff_1 CLK}
} -result {1 {pin CLK of tspc_dff_1 has no max_transition}}

test slew-garbled {a value that is no positive number fails, a tiny positive one is read} -body {
    lmap value {0 -0.3 x 0.3.2 1e-6} {
        set text [string map [list "max_transition : 0.3294;" "max_transition : $value;"] [case typ.lib]]
        lindex [fails {::lutrim::slew::pin_transition $text tspc_div2_1 CLK}] 1
    }
} -result {{max_transition of pin CLK of tspc_div2_1 is not a positive number (0)} {max_transition of pin CLK of tspc_div2_1 is not a positive number (-0.3)} {max_transition of pin CLK of tspc_div2_1 is not a positive number (x)} {max_transition of pin CLK of tspc_div2_1 is not a positive number (0.3.2)} 1e-6}

test slew-twice {a pin that gives max_transition twice fails} -body {
    set text [string map [list "max_transition : 0.3294;" "max_transition : 0.3294; max_transition : 0.6;"] [case typ.lib]]
    lindex [fails {::lutrim::slew::pin_transition $text tspc_div2_1 CLK}] 1
} -result {pin CLK of tspc_div2_1 has max_transition twice}

test slew-missing-groups {a missing cell, a missing pin and a group that is not closed each fail} -body {
    set text [case typ.lib]
    list [lindex [fails {::lutrim::slew::pin_transition $text tspc_div4_1 CLK}] 1] \
        [lindex [fails {::lutrim::slew::pin_transition $text tspc_div2_1 CK}] 1] \
        [lindex [fails {::lutrim::slew::pin_transition [string range $text 0 [string first "min_pulse" $text]] tspc_div2_1 CLK}] 1]
} -result {{no cell (tspc_div4_1) group} {no pin (CK) group} {the cell (tspc_div2_1) group is not closed}}

test slew-files {a missing Liberty file, one in another time unit and an empty list each fail} -body {
    set copy [sandbox::make slew]
    set other [file join $copy ps.lib]
    sandbox::write $other [string map {{"1ns"} {"1ps"}} [case typ.lib]]
    set result [list \
        [lindex [fails {::lutrim::slew::largest tspc_div2_1 CLK [list [file join $cases typ.lib] [file join $copy none.lib]]}] 1] \
        [lindex [fails {::lutrim::slew::largest tspc_div2_1 CLK [list $other]}] 1] \
        [lindex [fails {::lutrim::slew::largest tspc_div2_1 CLK {}}] 1]]
    regsub -all {build/tests/slew\.[0-9]+\.[0-9]+/} $result {} result
    set result
} -cleanup {
    sandbox::remove $copy
} -result {{no Liberty none.lib} {ps.lib does not give time in ns} {no Liberty file to read max_transition from}}

test slew-past {the next slew of lutrim char's grid, twice the last one, and a slew off the grid fails} -body {
    list [::lutrim::slew::past 0.3294] [::lutrim::slew::past 0.0186] [::lutrim::slew::past 2.5074] \
        [lindex [fails {::lutrim::slew::past 0.33}] 1]
} -result {0.6408 0.0966 5.0148 {max_transition 0.33 ns is not a slew of lutrim char's grid (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns)}}

# the command

test slew-command-deck {the deck gets the larger max_transition, the library that gives it, the cell and the title} -setup {
    lassign [slew_copy] copy settings
} -body {
    set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] -env $settings slew tspc_div2_1]
    set deck [sandbox::read [file join $copy build run run.sp]]
    list [dict get $result status] [lindex [split $deck \n] 0] [regexp -all -line {^\.param slew = 0\.6408n$} $deck] \
        [regexp {\(0\.6408 ns, from lutrim_tspc_slow_1p08V_125C\.lib\)} $deck] [regexp -line {^xdut q clk vdd 0 tspc_div2_1$} $deck] \
        [regexp -all -line {^compose slews values 0\.6408 1\.263$} $deck] [regexp {@} $deck]
} -cleanup {
    sandbox::remove $copy
} -result {0 {* run at ff, 1.32 V, 125 C (corner fh), tspc_div2_1 from benches/tspc_slew.sp} 1 1 1 1 0}

test slew-command-swapped {with the libraries' values exchanged the deck takes the typical library's} -setup {
    lassign [slew_copy slow.lib typ.lib] copy settings
} -body {
    set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] -env $settings slew tspc_div2_1]
    set deck [sandbox::read [file join $copy build run run.sp]]
    list [dict get $result status] [regexp {\(0\.6408 ns, from lutrim_tspc_typ_1p20V_25C\.lib\)} $deck]
} -cleanup {
    sandbox::remove $copy
} -result {0 1}

test slew-command-errors {no cell, an unknown cell, a netlist without the cell and no signoff settings each fail} -setup {
    lassign [slew_copy] copy settings
} -body {
    set out {}
    foreach words {{} {tspc_dff_1} {tspc_div2_1 extra}} {
        set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] -env $settings slew {*}$words]
        lappend out [dict get $result status] [sandbox::error_line $result]
    }
    sandbox::write [dict get $settings SIGNOFF_NETLIST] ".subckt other Q CLK VDD VSS\n.ends other\n"
    set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] -env $settings slew tspc_div2_1]
    lappend out [dict get $result status] [sandbox::error_line $result]
    set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] -unset {SIGNOFF_DIR} slew tspc_div2_1]
    lappend out [dict get $result status] [sandbox::error_line $result]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: slew takes one cell} 1 {lutrim: no clock pin known for tspc_dff_1 (known: tspc_div2_1)} 1 {lutrim: slew takes one cell} 1 {lutrim: build/run/cells.spice holds no subcircuit tspc_div2_1} 1 {lutrim: SIGNOFF_DIR is not set (bench runs as a signoff command bench)}}

test slew-command-off-grid {a max_transition off lutrim char's grid fails the run before ngspice} -setup {
    lassign [slew_copy] copy settings
    set path [file join $copy lib lutrim_tspc_slow_1p08V_125C.lib]
    sandbox::write $path [string map {0.6408 0.65} [sandbox::read $path]]
} -body {
    set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] -env $settings slew tspc_div2_1]
    list [dict get $result status] [sandbox::error_line $result] [file exists [file join $copy build run run.sp]]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: max_transition 0.65 ns is not a slew of lutrim char's grid (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns)} 0}

test slew-command-missing-library {a committed library that is missing fails the run before ngspice} -setup {
    lassign [slew_copy] copy settings
    file delete [file join $copy lib lutrim_tspc_slow_1p08V_125C.lib]
} -body {
    set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] -env $settings slew tspc_div2_1]
    list [dict get $result status] [sandbox::error_line $result] [file exists [file join $copy build run run.sp]]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: no Liberty lib/lutrim_tspc_slow_1p08V_125C.lib} 0}

cleanupTests
