package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set scratch [file join $::sandbox::root build tests duality.[pid]]
file mkdir $scratch
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# the duality bench around an ideal stand-in cell, at tt; returns its wrong_count or the error
proc duality {swing function} {
    set bench [sandbox::read [file join $::sandbox::root benches cml_and2_duality.sp]]
    set body [join [lrange [split $bench \n] 1 end] \n]
    set stand_in [sandbox::read [file join $::sandbox::cases duality stand_in.sp]]
    set stand_in [string map [list "swing = 0.25 and_gate = 1" "swing = $swing and_gate = $function"] $stand_in]
    set deck [file join $::scratch duality.[incr ::decks].sp]
    sandbox::write $deck [join [list "* duality bench around a stand-in" \
        ".lib [file join $::models models cornerHBT.lib] hbt_typ" \
        ".lib [file join $::models models cornerRES.lib] res_typ" \
        ".temp 25" ".param vdd=2.5 vdd_cmos=1.2 vbe=0.86" $stand_in $body] \n]
    set status [catch {exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$::models OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
    if {![regexp -line {^wrong_count = (\S+)} $output -> count]} {
        return "no wrong_count (status $status)"
    }
    return [expr {int($count)}]
}
set decks 0

test duality-right {a right AND with 201 mV of differential output gives no wrong output} -body {
    duality 0.201 1
} -result 0

test duality-just-short {201 mV is right and 199 mV wrong, on every one of the sixteen outputs} -body {
    duality 0.199 1
} -result 16

test duality-wrong-function {an OR in the place of the AND is wrong on two states of each of the four gates} -body {
    duality 0.25 0
} -result 8

file delete -force $scratch
cleanupTests
