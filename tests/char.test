package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

set saved [file join $::sandbox::root tests fixtures char tspc_dff_1_tt.log]
set cases [file join $::sandbox::root tests cases char]
set scratch [file join $::sandbox::root build tests char.[pid]]
file mkdir $scratch

proc fails {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [list 1 $message]
    }
    return [list 0 {}]
}

# the saved log with lines replaced (FROM TO ...), or dropped where TO is empty
proc log_with {args} {
    set lines {}
    foreach line [split [sandbox::read $::saved] \n] {
        foreach {from to} $args {
            if {[string match $from $line]} {
                set line $to
                break
            }
        }
        if {$line ne ""} {
            lappend lines $line
        }
    }
    set path [file join $::scratch log.[incr ::count]]
    sandbox::write $path [join $lines \n]\n
    return $path
}
set count 0

proc results {args} {
    return [::lutrim::char::read_results [log_with {*}$args]]
}

proc checked {results} {
    set ::lutrim::char::vdd 1.2
    return [fails {::lutrim::char::check $results}]
}

set good [::lutrim::char::read_results $saved]

# reading the log

test char-saved {the saved tt log reads and passes every check} -body {
    checked $good
} -result {0 {}}

test char-saved-slow {the saved ss log reads and passes every check at 1.08 V} -body {
    set ::lutrim::char::vdd 1.08
    fails {::lutrim::char::check [::lutrim::char::read_results [file join $::sandbox::root tests fixtures char tspc_dff_1_ss.log]]}
} -result {0 {}}

test char-error-line {an ngspice error line voids the run} -body {
    lindex [fails {results "result delay 0 0 cell_rise = *" "Error: no such vector cell_rise"}] 1
} -match glob -result {*: Error: no such vector cell_rise}

test char-failed-measure {a failed measure voids the run} -body {
    lindex [fails {results "result pin data rise_capacitance = *" "meas tran data_rise_charge failed!"}] 1
} -match glob -result {*meas tran data_rise_charge failed!}

test char-garbled {a result line without a number fails} -body {
    lindex [fails {results "result delay 3 3 cell_fall = *" "result delay 3 3 cell_fall = nan"}] 1
} -match glob -result {*unreadable result line: result delay 3 3 cell_fall = nan}

test char-twice {a result printed twice fails} -body {
    lindex [fails {results "result leakage 0 0 0 power = *" "result delay 0 0 cell_rise = 1e-10"}] 1
} -match glob -result {*delay 0 0 cell_rise printed twice}

test char-no-circuit {a log in which ngspice read no circuit fails} -body {
    lindex [fails {results "Circuit: *" ""}] 1
} -match glob -result {*ngspice read no circuit}

test char-missing-log {a missing log fails} -body {
    lindex [fails {::lutrim::char::read_results [file join $scratch none.log]}] 1
} -match glob -result {no characterisation log *none.log}

test char-missing-result {a table entry that the log lacks fails} -body {
    set results [results "result hold fall 2 3 = *" ""]
    lindex [checked $results] 1
} -result {characterisation printed no hold fall 2 3}

# the sessions of a corner: one log each, no key in two of them, none missing

proc session_logs {args} {
    set folder [file join $::scratch sessions.[incr ::count]]
    foreach session [dict keys [::lutrim::char::cell_sessions tspc_dff_1]] {
        sandbox::write [file join $folder tspc_dff_1.$session.log] "Circuit: * a session\nresult $session mark = 1\n"
    }
    foreach {session line} $args {
        sandbox::write [file join $folder tspc_dff_1.$session.log] "Circuit: * a session\n$line\n"
    }
    return $folder
}

test char-sessions {the results of every session come together} -body {
    dict keys [::lutrim::char::read_sessions [session_logs] tspc_dff_1]
} -result {{tables mark} {d0 mark} {d1 mark} {d2 mark} {d3 mark}}

test char-sessions-twice {a key that two sessions print fails} -body {
    lindex [fails {::lutrim::char::read_sessions [session_logs d2 "result d1 mark = 2"] tspc_dff_1}] 1
} -match glob -result {*tspc_dff_1.d2.log: d1 mark was printed by another session too}

test char-sessions-missing {a session without a log fails} -body {
    set folder [session_logs]
    file delete [file join $folder tspc_dff_1.d3.log]
    lindex [fails {::lutrim::char::read_sessions $folder tspc_dff_1}] 1
} -match glob -result {no characterisation log *tspc_dff_1.d3.log}

# checks on the results

test char-delay-flat {a delay that stays equal as the load grows passes} -body {
    set results $good
    dict set results "delay 2 4 cell_rise" [dict get $results "delay 2 3 cell_rise"]
    checked $results
} -result {0 {}}

test char-delay-falls {a delay just below the one at the smaller load fails} -body {
    set results $good
    dict set results "delay 2 4 cell_rise" [expr {[dict get $results "delay 2 3 cell_rise"] * 0.999}]
    lindex [checked $results] 1
} -match glob -result {cell_rise falls from * as the load grows at slew 2, load 4}

test char-delay-zero {a delay of zero fails} -body {
    set results $good
    dict set results "delay 0 0 fall_transition" 0.0
    lindex [checked $results] 1
} -result {fall_transition at slew 0, load 0 is not positive (0.0)}

test char-bracket-low-works {a search whose failing end works fails} -body {
    set results $good
    dict set results "bound setup rise 1 2 low" 1.0
    lindex [checked $results] 1
} -match glob -result {setup rise at slews 1, 2: the search bracket * does not hold*}

test char-bracket-high-fails {a search whose working end fails fails} -body {
    set results $good
    dict set results "bound hold fall 3 0 high" 0.0
    lindex [checked $results] 1
} -match glob -result {hold fall at slews 3, 0: the search bracket * does not hold*}

test char-capacitance-zero {a pin capacitance of zero fails} -body {
    set results $good
    dict set results "pin clock fall_capacitance" 0.0
    lindex [checked $results] 1
} -result {clock fall capacitance is not positive (0.0)}

# energies: none negative, each window settled, an output edge's energy close at both ends of the load axis

test char-energy-negative {a rise energy just below zero fails, as the slow Liberty's did at 300 fF} -body {
    set results $good
    dict set results "delay 0 6 rise_power" -1e-18
    lindex [checked $results] 1
} -result {delay 0 6 rise_power is negative (-1e-18 J)}

test char-energy-zero {an energy of zero with no tail passes the sign check} -body {
    set results $good
    dict set results "data 3 1 fall_power" 0.0
    dict set results "data 3 1 fall_tail" 0.0
    checked $results
} -result {0 {}}

test char-energy-missing {an energy that the log lacks fails} -body {
    set results [results "result clock 2 1 fall_power = *" ""]
    lindex [checked $results] 1
} -result {characterisation printed no clock 2 1 fall_power}

test char-energy-tail {a tail of 1.01 % of the energy fails and one of 0.99 % passes} -body {
    set results $good
    set energy [dict get $results "clock 1 0 rise_power"]
    dict set results "clock 1 0 rise_tail" [expr {0.0099 * $energy}]
    set below [checked $results]
    dict set results "clock 1 0 rise_tail" [expr {0.0101 * $energy}]
    list $below [string match "clock 1 0 rise_power: the supply still moves at the window's end*" [lindex [checked $results] 1]]
} -result {{0 {}} 1}

test char-energy-tail-floor {a tail above 1 % of a small energy passes below 0.01 fJ} -body {
    set results $good
    dict set results "data 0 0 rise_power" 1e-16
    dict set results "data 0 0 rise_tail" 0.9e-17
    checked $results
} -result {0 {}}

# the energy at 300 fF against that at 1 fF: 1.49 times passes, 1.51 times and 1/1.51 fail, a sign flip fails
proc heavy {slew edge factor} {
    set results $::good
    set light [dict get $results "delay $slew 0 ${edge}_power"]
    dict set results "delay $slew 6 ${edge}_power" [expr {$light * $factor}]
    dict set results "delay $slew 6 ${edge}_tail" 0.0
    return [lindex [checked $results] 0]
}

test char-energy-load {the heavy-load energy within a factor of 1.5 of the light-load one passes, in either direction} -body {
    list [heavy 0 rise 1.49] [heavy 0 rise 1.51] [heavy 6 fall [expr {1 / 1.49}]] [heavy 6 fall [expr {1 / 1.51}]] [heavy 3 rise 2.0]
} -result {0 1 0 1 1}

test char-energy-load-sign {a light-load energy of the wrong sign fails} -body {
    set results $good
    dict set results "delay 2 0 fall_power" [expr {-1 * [dict get $results "delay 2 0 fall_power"]}]
    lindex [checked $results] 1
} -match glob -result {delay 2 0 fall_power is negative*}

test char-energy-slow {in the slow run the rise energy at 300 fF is within 5 % of that at 1 fF at every slew} -body {
    set slow [file join $::sandbox::root tests fixtures char tspc_dff_1_ss.log]
    set results [::lutrim::char::read_results $slow]
    set ratios {}
    foreach i {0 1 2 3 4 5 6} {
        set ratio [expr {[dict get $results "delay $i 6 rise_power"] / [dict get $results "delay $i 0 rise_power"]}]
        lappend ratios [expr {$ratio > 0.95 && $ratio < 1.05}]
    }
    set ratios
} -result {1 1 1 1 1 1 1}

# pulse widths

test char-pulse-wide-fails {a pulse search whose widest pulse does not work fails} -body {
    set results $good
    dict set results "bound pulse low rise 2 high" 0.0
    lindex [checked $results] 1
} -result {pulse low rise at slew 2: the cell does not work at the widest pulse of the search}

test char-pulse-missing {a pulse width that the log lacks fails} -body {
    set results [results "result pulse high fall 1 = *" ""]
    lindex [checked $results] 1
} -result {characterisation printed no pulse high fall 1}

test char-pulse-search {the high pulse moves the falling CLK edge and the low pulse the rising one, each from 1 ps above the ramp} -body {
    set ::lutrim::char::vdd 1.2
    set lines [::lutrim::char::pulse_runs]
    set ramp [::lutrim::char::ns [expr {[::lutrim::char::ramp 0.0186] + 0.001}]]
    list [llength [lsearch -all $lines "*alterparam a2 = \$moved_at"]] [llength [lsearch -all $lines "*alterparam a3 = \$moved_at"]] \
        [lindex $lines [lsearch $lines "set low = *"]] $ramp
} -result {24 24 {set low = 0.032n} 0.032n}

# Each search as its deck sets D before its runs: setup starts from the old value and moves to the
# new one; hold starts from the new one, goes back to the old and then to the new again.
proc search_levels {} {
    set ::lutrim::char::vdd 1.2
    set levels [dict create]
    set found [dict create]
    foreach line [::lutrim::char::constraint_runs] {
        if {[regexp {^alterparam (d[012]) = (\S+)$} $line -> name value]} {
            dict set levels $name $value
        }
        if {[regexp {^echo "result bound (setup|hold) (rise|fall) 0 0 low} $line -> check edge]} {
            dict set found "$check $edge" [list [dict get $levels d0] [dict get $levels d1] [dict get $levels d2]]
        }
    }
    return $found
}

test char-search-levels {a rising D edge goes from 0 to 1 and a falling one from 1 to 0, in setup and in hold} -body {
    search_levels
} -result {{setup rise} {0 1 1} {setup fall} {1 0 0} {hold rise} {1 0 1} {hold fall} {0 1 0}}

# the deck

test char-ports {the deck drives each port by its role} -body {
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/nonexistent"}]
    set lines [::lutrim::char::circuit tspc_dff_1 [file join $cases ports.spice] tt]
    lsearch -inline $lines "xcell *"
} -result {xcell output clock data power ground tspc_dff_1}

test char-extra-port {a port with no role fails} -body {
    lindex [fails {::lutrim::char::circuit tspc_dff_1 [file join $cases extra_port.spice] tt}] 1
} -result {port EN of tspc_dff_1 has no role in its characterisation kind}

test char-no-subcircuit {a netlist without the cell fails} -body {
    lindex [fails {::lutrim::char::circuit tspc_dff_1 [file join $cases ports.spice] nokit}] 1
} -match glob -result {no characterisation corner nokit*}

test char-unknown-cell {a cell with no characterisation kind fails} -body {
    lindex [fails {::lutrim::char::kind tspc_nand2_1}] 1
} -match glob -result {no characterisation kind for tspc_nand2_1*}

# the kit's flip-flop: RESET_B tied high, Q_N left open, and no Liberty or Verilog

test char-kit-nodes {RESET_B goes to the supply node and Q_N to a node of its own} -body {
    set lines [::lutrim::char::circuit sg13g2_dfrbp_1 [file join $cases kit_ports.spice] tt]
    lsearch -inline $lines "xcell *"
} -result {xcell output unloaded clock data power power ground sg13g2_dfrbp_1}

test char-kit-state {the operating point of the kit cell is steered by the node that holds Q, and that of tspc_dff_1 by Q alone} -body {
    set kit [::lutrim::char::circuit sg13g2_dfrbp_1 [file join $cases kit_ports.spice] tt]
    set tspc [::lutrim::char::circuit tspc_dff_1 [file join $cases ports.spice] tt]
    list [lsearch -all -inline $kit ".nodeset *"] [lsearch -all -inline $tspc ".nodeset *"]
} -result {{{.nodeset v(output) = {stored*vdd}} {.nodeset v(xcell.net5) = {stored*vdd}}} {{.nodeset v(output) = {stored*vdd}}}}

test char-kit-cross-nodes {the second simulation instantiates the kit cell the same way} -body {
    set lines [split [::lutrim::char::cross_deck sg13g2_dfrbp_1 [file join $cases kit_ports.spice]] \n]
    lsearch -inline $lines "xcell *"
} -result {xcell output unloaded clock data power power ground sg13g2_dfrbp_1}

test char-kit-extra-port {a kit port with no role fails} -body {
    lindex [fails {::lutrim::char::circuit sg13g2_dfrbp_1 [file join $cases kit_extra_port.spice] tt}] 1
} -result {port SCE of sg13g2_dfrbp_1 has no role in its characterisation kind}

test char-kit-no-tied-port {a netlist without the pin that the kind ties high fails} -body {
    lindex [fails {::lutrim::char::circuit sg13g2_dfrbp_1 [file join $cases kit_no_reset.spice] tt}] 1
} -result {sg13g2_dfrbp_1 has no tied_high port in tests/cases/char/kit_no_reset.spice}

test char-two-roles {a pin with two roles fails} -setup {
    set saved $::lutrim::char::kinds
    dict set ::lutrim::char::kinds sg13g2_dfrbp_1 {kind dff clock CLK data D output Q power VDD ground VSS tied_high RESET_B unloaded Q}
} -body {
    lindex [fails {::lutrim::char::circuit sg13g2_dfrbp_1 [file join $cases kit_ports.spice] tt}] 1
} -cleanup {
    set ::lutrim::char::kinds $saved
} -result {pin Q of sg13g2_dfrbp_1 has two roles, output and unloaded}

test char-kind-no-clock {a kind without a clock pin fails} -setup {
    set saved $::lutrim::char::kinds
    dict set ::lutrim::char::kinds sg13g2_dfrbp_1 {kind dff data D output Q power VDD ground VSS tied_high RESET_B unloaded Q_N}
} -body {
    lindex [fails {::lutrim::char::circuit sg13g2_dfrbp_1 [file join $cases kit_ports.spice] tt}] 1
} -cleanup {
    set ::lutrim::char::kinds $saved
} -result {the characterisation kind of sg13g2_dfrbp_1 names no clock pin}

test char-cross-from-edge {the second simulation counts Q only from the fourth and fifth clock edges} -body {
    set lines [split [::lutrim::char::cross_deck tspc_dff_1 [file join $cases ports.spice]] \n]
    lmap name {rise fall} {
        regexp -inline {targ .*} [lsearch -inline $lines "meas tran $name *"]
    }
} -result {{{targ v(output) val=0.6 td=19n rise=1}} {{targ v(output) val=0.6 td=25n fall=1}}}

# a kit at PDK_ROOT with only the LEF
proc kit_area {cell} {
    set pdk [file join $::scratch pdk]
    set folder [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    file mkdir $folder
    file copy -force [file join $::cases kit.lef] [file join $folder sg13g2_stdcell.lef]
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) $pdk
    try {
        return [::lutrim::char::area $cell]
    } finally {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    }
}

test char-kit-area {a kit cell's area is the SIZE of its own MACRO, not of a neighbour} -body {
    list [format %.4f [kit_area sg13g2_dfrbp_1]] [format %.4f [kit_area sg13g2_inv_1]]
} -result {52.6176 5.4432}

test char-kit-no-size {a kit MACRO without SIZE fails rather than taking the next one's} -body {
    lindex [fails {kit_area sg13g2_nosize_1}] 1
} -match glob -result {*sg13g2_stdcell.lef has no SIZE line for sg13g2_nosize_1}

test char-kit-no-macro {a cell that the kit's LEF lacks fails} -body {
    lindex [fails {kit_area sg13g2_dfrbp_4}] 1
} -match glob -result {*sg13g2_stdcell.lef has no MACRO sg13g2_dfrbp_4}

test char-kit-no-pdk {a kit cell's area without PDK_ROOT fails} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    lindex [fails {::lutrim::char::area sg13g2_dfrbp_1}] 1
} -cleanup {
    array set ::env $saved
} -result {PDK_ROOT is not set, so the kit's LEF of sg13g2_dfrbp_1 cannot be read}

test char-judge {a try works only with Q within 10 % of VDD of the value wanted, 1.08 and 0.12 V at tt} -body {
    set ::lutrim::char::vdd 1.2
    set lines [::lutrim::char::constraint_runs]
    list [expr {[llength [lsearch -all $lines "*if output_now >= 1.08"]] > 0}] \
        [expr {[llength [lsearch -all $lines "*if output_now <= 0.12"]] > 0}] \
        [llength [lsearch -all -regexp $lines {output_now [<>]= (?!1\.08$|0\.12$)}]]
} -result {1 1 0}

test char-ramp {a ramp lasts the 20 to 80 % slew over 0.6} -body {
    format %.4f [::lutrim::char::ramp 0.3]
} -result 0.5000

# Verilog: one setup and one hold for both D edges, each the larger

proc specify {results} {
    set text [::lutrim::char::verilog tspc_dff_1 $results lutrim_tspc_typ_1p20V_25C]
    regexp {\$setuphold\(posedge CLK, D, ([-0-9.]+), ([-0-9.]+)\)} $text -> setup hold
    regexp {\(posedge CLK => \(Q \+: D\)\) = \(([0-9.]+), ([0-9.]+)\)} $text -> rise fall
    return [list $setup $hold $rise $fall]
}

test char-verilog-rise-larger {a setup larger for the rising D edge is taken} -body {
    set results $good
    dict set results "setup rise 0 0" 30e-12
    dict set results "setup fall 0 0" 10e-12
    lindex [specify $results] 0
} -result 0.0300

test char-verilog-fall-larger {a setup larger for the falling D edge is taken} -body {
    set results $good
    dict set results "setup rise 0 0" 10e-12
    dict set results "setup fall 0 0" 30e-12
    lindex [specify $results] 0
} -result 0.0300

test char-verilog-hold-both-orders {the larger hold is taken in either order} -body {
    set results $good
    dict set results "hold rise 0 0" 50e-12
    dict set results "hold fall 0 0" 20e-12
    set first [lindex [specify $results] 1]
    dict set results "hold rise 0 0" 20e-12
    dict set results "hold fall 0 0" 50e-12
    list $first [lindex [specify $results] 1]
} -result {0.0500 0.0500}

test char-verilog-edges {the specify delays keep rise and fall apart} -body {
    set results $good
    dict set results "delay 1 1 cell_rise" 300e-12
    dict set results "delay 1 1 cell_fall" 200e-12
    lrange [specify $results] 2 3
} -result {0.3000 0.2000}

# Liberty: units and where each figure lands

proc liberty {results} {
    set root [sandbox::make char]
    sandbox::write [file join $root build lef tspc_dff_1.lef] "MACRO tspc_dff_1\n  SIZE 7.68 BY 3.78 ;\nEND tspc_dff_1\n"
    set saved_root $::lutrim::root
    set ::lutrim::root $root
    try {
        return [::lutrim::char::liberty tt [dict create tspc_dff_1 $results]]
    } finally {
        set ::lutrim::root $saved_root
        sandbox::remove $root
    }
}

test char-liberty-units {area, capacitance, leakage and a delay carry the library's units} -body {
    set results $good
    dict set results "pin clock rise_capacitance" 2e-15
    dict set results "pin clock fall_capacitance" 3e-15
    dict set results "delay 0 0 cell_rise" 1.5e-10
    dict set results "delay 0 0 cell_fall" 2.5e-10
    set text [liberty $results]
    regexp {area : ([0-9.]+);} $text -> area
    regexp {pin \(CLK\) \{[^\}]*?capacitance : ([0-9.e-]+);} $text -> capacitance
    regexp {cell_rise \(delay_7x7\) \{\s*values \( \\\s*"([0-9.e-]+),} $text -> rise
    regexp {cell_fall \(delay_7x7\) \{\s*values \( \\\s*"([0-9.e-]+),} $text -> fall
    list $area $capacitance $rise $fall
} -result {29.0304 0.0025 0.15 0.25}

# the high phase is the rise constraint and the low phase the fall constraint, each in ns and
# the larger of the two D values, whichever of them is larger
proc pulse_tables {args} {
    set results $::good
    foreach {key value} $args {
        dict set results $key $value
    }
    set text [liberty $results]
    regexp {timing_type : min_pulse_width;\s*rise_constraint \(mpw_4\) \{\s*values \( \\\s*"([0-9.e-]+),} $text -> high
    regexp {timing_type : min_pulse_width;.*?fall_constraint \(mpw_4\) \{\s*values \( \\\s*"([0-9.e-]+),} $text -> low
    return [list $high $low]
}

test char-liberty-pulse {the least high and low phase land in the rise and fall constraints, each the larger D value in either order} -body {
    list [pulse_tables "pulse high rise 0" 90e-12 "pulse high fall 0" 80e-12 "pulse low rise 0" 60e-12 "pulse low fall 0" 70e-12] \
        [pulse_tables "pulse high rise 0" 80e-12 "pulse high fall 0" 90e-12 "pulse low rise 0" 70e-12 "pulse low fall 0" 60e-12]
} -result {{0.09 0.07} {0.09 0.07}}

test char-liberty-pulse-kit-form {the pulse widths sit in a min_pulse_width timing group of CLK related to CLK, on a one-axis template} -body {
    set text [liberty $good]
    list [regexp {pin \(CLK\) \{[^\}]*?timing \(\) \{\s*related_pin : "CLK";\s*timing_type : min_pulse_width;} $text] \
        [regexp {lu_table_template \(mpw_4\) \{\s*variable_1 : constrained_pin_transition;\s*index_1 \("0.0186, 0.51636, 1.263, 2.5074"\);\s*\}} $text]
} -result {1 1}

test char-liberty-leakage {leakage is in pW, and the cell's figure is the mean of the eight states} -body {
    set results $good
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach stored {0 1} {
                dict set results "leakage $clock $data $stored power" 1e-9
            }
        }
    }
    dict set results "leakage 1 1 1 power" 9e-9
    regexp {cell_leakage_power : ([0-9.]+);} [liberty $results] -> mean
    set mean
} -result 2000

test char-liberty-lost-state {a state whose operating point does not hold Q is marked} -body {
    set results $good
    dict set results "leakage 0 1 1 output" 0.0
    dict set results "leakage 1 0 0 output" 0.0
    set text [liberty $results]
    list [string match {*operating point of !CLK&D&Q does not hold Q*} $text] \
        [string match {*operating point of CLK&!D&!Q does not hold Q*} $text]
} -result {1 0}

# the whole command, with a stand-in for ngspice that prints the saved tt results for every deck

proc char_copy {} {
    set copy [sandbox::make char]
    file mkdir [file join $copy build extracted]
    file copy [file join $::cases ports.spice] [file join $copy build extracted tspc_dff_1.spice]
    file copy [file join $::cases kit_ports.spice] [file join $copy build extracted sg13g2_dfrbp_1.spice]
    file copy [file join $::cases toggle_ports.spice] [file join $copy build extracted tspc_div2_1.spice]
    sandbox::write [file join $copy build lef tspc_dff_1.lef] "MACRO tspc_dff_1\n  SIZE 7.20 BY 3.78 ;\nEND tspc_dff_1\n"
    sandbox::write [file join $copy build lef tspc_div2_1.lef] "MACRO tspc_div2_1\n  SIZE 6.24 BY 3.78 ;\nEND tspc_div2_1\n"
    set kit [file join $copy pdk ihp-sg13g2]
    foreach file {libs.tech/magic/ihp-sg13g2.tech libs.tech/magic/ihp-sg13g2.magicrc} {
        sandbox::write [file join $kit $file] ""
    }
    file mkdir [file join $kit libs.tech klayout python sg13g2_pycell_lib]
    return $copy
}

proc char_run {copy args} {
    return [sandbox::run $copy -env [list PDK_ROOT [file join $copy pdk]] \
        -path [list [file join $::sandbox::cases char-ngspice] [file join $::sandbox::cases working-tools]] char {*}$args]
}

test char-command-kit {the kit cell gets results and a run record, but no Liberty entry or Verilog model} -setup {
    set copy [char_copy]
} -body {
    set result [char_run $copy tspc_dff_1 tspc_div2_1 sg13g2_dfrbp_1]
    set typical [sandbox::read [file join $copy build lib lutrim_tspc_typ_1p20V_25C.lib]]
    set record [string trim [sandbox::read [file join $copy build char ss sg13g2_dfrbp_1.run]]]
    list [dict get $result status] [dict get $result stderr] \
        [lsort [glob -tails -directory [file join $copy build verilog] *]] \
        [regexp -all -inline {cell \([a-z0-9_]+\)} $typical] \
        [lsort [glob -tails -directory [file join $copy build char ss] *.results *.run]] \
        [dict get $record command] [string match "unknown (*is not the top of a git work tree)" [dict get $record commit]]
} -cleanup {
    sandbox::remove $copy
} -result {0 {} {tspc_dff_1.v tspc_div2_1.v} {{cell (tspc_dff_1)} {cell (tspc_div2_1)}} {sg13g2_dfrbp_1.results sg13g2_dfrbp_1.run tspc_dff_1.results tspc_dff_1.run tspc_div2_1.results tspc_div2_1.run} {bin/lutrim char tspc_dff_1 tspc_div2_1 sg13g2_dfrbp_1} 1}

test char-command-same-library {the Liberty and Verilog of the library cells are the same with the kit cell beside them} -setup {
    set copy [char_copy]
} -body {
    set files {build/lib/lutrim_tspc_typ_1p20V_25C.lib build/lib/lutrim_tspc_slow_1p08V_125C.lib build/verilog/tspc_dff_1.v
        build/verilog/tspc_div2_1.v build/char/datasheet.rst}
    char_run $copy tspc_dff_1 tspc_div2_1
    set alone [lmap file $files {sandbox::read [file join $copy $file]}]
    file delete -force [file join $copy build lib] [file join $copy build verilog]
    char_run $copy tspc_dff_1 tspc_div2_1 sg13g2_dfrbp_1
    set both [lmap file $files {sandbox::read [file join $copy $file]}]
    expr {$alone eq $both}
} -cleanup {
    sandbox::remove $copy
} -result 1

test char-command-kit-alone {the kit cell alone writes no Liberty, datasheet or Verilog} -setup {
    set copy [char_copy]
} -body {
    set result [char_run $copy sg13g2_dfrbp_1]
    list [dict get $result status] [lindex [split [string trim [dict get $result stdout]] \n] end] \
        [file exists [file join $copy build lib]] [file exists [file join $copy build verilog]] \
        [file exists [file join $copy build char datasheet.rst]]
} -cleanup {
    sandbox::remove $copy
} -result {0 {sg13g2_dfrbp_1: not a library cell, so results only: build/char/CORNER/sg13g2_dfrbp_1.results} 0 0 0}

# the second simulation against the tables

# cross results that equal the tables exactly, with changes (KEY FACTOR ...)
proc cross {args} {
    set results $::good
    set cross [dict create]
    dict set cross "cross delay rise" [dict get $results "delay 1 6 cell_rise"]
    dict set cross "cross delay fall" [dict get $results "delay 1 6 cell_fall"]
    foreach pin {clock data} {
        dict set cross "cross capacitance $pin" [expr {([dict get $results "pin $pin rise_capacitance"] + [dict get $results "pin $pin fall_capacitance"]) / 2}]
    }
    set sum [expr {1e-15 * 1.2 * 1.2}]
    foreach key {"delay 1 0 rise_power" "delay 1 0 fall_power" "clock 1 1 fall_power" "clock 1 0 fall_power" "data 1 0 rise_power" "data 1 0 fall_power"} {
        set sum [expr {$sum + [dict get $results $key]}]
    }
    dict set cross "cross energy" $sum
    foreach {key factor} $args {
        dict set cross $key [expr {[dict get $cross $key] * $factor}]
    }
    return $cross
}

proc offs {cross} {
    set lines {}
    foreach check [::lutrim::char::cross_checks $::good $cross] {
        lassign $check ok line
        if {!$ok} {
            lappend lines [lindex $line 0]
        }
    }
    return $lines
}

test char-cross-equal {figures equal to the tables pass} -body {
    offs [cross]
} -result {}

test char-cross-delay-limit {a delay 2.9 % high passes and 3.1 % high or low fails} -body {
    list [offs [cross "cross delay rise" 1.029]] [offs [cross "cross delay rise" 1.031]] [offs [cross "cross delay fall" 0.969]]
} -result {{} delay delay}

test char-cross-swapped {rise and fall swapped both fail} -body {
    set cross [cross]
    set rise [dict get $cross "cross delay rise"]
    dict set cross "cross delay rise" [dict get $cross "cross delay fall"]
    dict set cross "cross delay fall" $rise
    offs $cross
} -result {delay delay}

test char-cross-capacitance {a pin capacitance 9 % low passes and 11 % low or twice as high fails} -body {
    list [offs [cross "cross capacitance data" 0.91]] [offs [cross "cross capacitance data" 0.89]] [offs [cross "cross capacitance clock" 2.0]]
} -result {{} capacitance capacitance}

test char-cross-energy {an energy of half or twice the tables' sum fails} -body {
    list [offs [cross "cross energy" 0.5]] [offs [cross "cross energy" 2.0]] [offs [cross "cross energy" 1.09]]
} -result {energy energy {}}

test char-cross-no-table {a table value of zero is off, not a pass} -body {
    lindex [::lutrim::char::cross_compare "delay rise" 1e-10 0.0 delay] 0
} -result 0

test char-cross-missing {a second simulation that printed no energy fails} -body {
    set cross [cross]
    dict unset cross "cross energy"
    lindex [fails {::lutrim::char::cross_checks $good $cross}] 1
} -result {characterisation printed no cross energy}

# the toggle cell: its deck, its toggle check and the cut of its tables at the last CLK slew that works

set toggle_tt [::lutrim::char::read_results [file join $::sandbox::root tests fixtures char tspc_div2_1_tt.log]]
set toggle_ss [::lutrim::char::read_results [file join $::sandbox::root tests fixtures char tspc_div2_1_ss.log]]

proc toggle_checked {results {vdd 1.2}} {
    set ::lutrim::char::vdd $vdd
    return [fails {::lutrim::char::check $results toggle}]
}

# results with the toggle check of each slew replaced by the list given
proc toggles {results works} {
    foreach value $works index {0 1 2 3 4 5 6} {
        dict set results "toggle $index" $value
    }
    return $results
}

# the ss results as the deck prints them where the slews from index reach on do not toggle
proc cut_at {reach} {
    set results [toggles $::toggle_ss [lmap index {0 1 2 3 4 5 6} {expr {$index < $reach}}]]
    foreach key [dict keys $results] {
        if {[regexp {^(delay|clock) ([0-9]) } $key -> kind index] && $index >= $reach} {
            dict unset results $key
        }
        if {[regexp {^(bound )?pulse \S+ \S+ ([0-9])} $key -> - index] && $index >= [llength [::lutrim::char::pulse_slews $reach]]} {
            dict unset results $key
        }
    }
    return $results
}

test char-toggle-saved {the saved tt and ss logs of the toggle cell pass every check} -body {
    list [toggle_checked $toggle_tt] [toggle_checked $toggle_ss 1.08]
} -result {{0 {}} {0 {}}}

test char-toggle-reach {the saved tt log toggles up to slew 5 and the ss log at every slew} -body {
    list [::lutrim::char::reach $toggle_tt] [::lutrim::char::reach $toggle_ss]
} -result {6 7}

test char-toggle-reach-first-failure {the tables stop before the first slew that fails, whether a later or an earlier one fails too} -body {
    lmap works {{0 1 1 1 1 1 1} {1 1 1 0 1 1 1} {1 1 1 1 1 1 1} {1 1 0 1 1 0 1} {1 1 1 1 1 0 0} {1 1 1 1 1 1 0}} {
        ::lutrim::char::reach [toggles $toggle_ss $works]
    }
} -result {0 3 7 2 5 6}

test char-toggle-fails-first {a cell that does not toggle at the fastest slew fails} -body {
    lindex [toggle_checked [toggles $toggle_ss {0 1 1 1 1 1 1}] 1.08] 1
} -result {the cell does not toggle once on every rising edge even at the fastest CLK slew, 0.0186 ns}

test char-toggle-fails-pin-slew {a cell that toggles only at the fastest slew fails, since its pin capacitance is taken at the next} -body {
    lindex [toggle_checked [cut_at 1] 1.08] 1
} -result {the cell toggles only up to a CLK slew of 0.0186 ns, below the slew of its pin capacitance}

test char-toggle-middle {a cell that fails from slew 4 on passes with the results of slews 0 to 3} -body {
    toggle_checked [cut_at 4] 1.08
} -result {0 {}}

test char-toggle-past-cut {a delay printed past the last slew that toggles fails} -body {
    set results $toggle_tt
    dict set results "delay 6 0 cell_rise" 1e-9
    lindex [toggle_checked $results] 1
} -result {delay 6 0 cell_rise was printed, past the last CLK slew that toggles}

test char-toggle-missing {a toggle check, a delay within the tables and a pulse width that the log lacks each fail} -body {
    set out {}
    foreach key {"toggle 4" "delay 5 3 cell_fall" "pulse low rise 2"} {
        set results $toggle_tt
        dict unset results $key
        lappend out [lindex [toggle_checked $results] 1]
    }
    set out
} -result {{characterisation printed no toggle 4} {characterisation printed no delay 5 3 cell_fall} {characterisation printed no pulse low rise 2}}

test char-toggle-garbled {a toggle check of neither 0 nor 1 fails, and so does a log line without a number} -body {
    set results $toggle_tt
    dict set results "toggle 2" 0.5
    set log [file join $scratch toggle_garbled.log]
    sandbox::write $log "Circuit: * a toggle run\nresult toggle 2 = x\n"
    list [lindex [toggle_checked $results] 1] [lindex [fails {::lutrim::char::read_results $log}] 1]
} -match glob -result {{the toggle check at slew 2 is neither 0 nor 1 (0.5)} {*unreadable result line: result toggle 2 = x}}

# the toggle deck

proc toggle_lines {corner} {
    set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/nonexistent"}]
    return [split [::lutrim::char::deck tspc_div2_1 [file join $::cases toggle_ports.spice] $corner] \n]
}

test char-toggle-circuit {the toggle deck has no D source, no pulse that sets the state, and the initial condition on qb} -body {
    set lines [toggle_lines tt]
    list [lsearch -inline $lines "xcell *"] [lsearch -all -inline $lines "vdata *"] \
        [string match "*{p1}*" [lsearch -inline $lines "vclock *"]] [llength [regexp -all -inline {\{a[1-7]\}} [lsearch -inline $lines "vclock *"]]] \
        [lsearch -all -inline -regexp $lines {^\.(nodeset|ic) }]
} -result {{xcell output clock power ground tspc_div2_1} {} 0 7 {{.nodeset v(output) = {stored*vdd}} {.nodeset v(xcell.qb) = {(1-stored)*vdd}} {.ic v(xcell.qb) = {(1-stored)*vdd}}}}

test char-toggle-delay-edges {the toggle's rise delay triggers on the first rising edge and its fall delay on the second} -body {
    set ::lutrim::char::vdd 1.2
    set lines [::lutrim::char::delay_runs 1 1]
    lmap name {cell_rise cell_fall} {
        regexp -inline {rise=[0-9]+ targ} [lsearch -inline $lines "*meas tran $name *"]
    }
} -result {{{rise=1 targ}} {{rise=2 targ}}}

test char-toggle-guards {each slew's delay and clock runs, and each pulse search, run only while every slew up to it toggles} -body {
    set ::lutrim::char::vdd 1.2
    set delay [lsearch -all -inline [::lutrim::char::delay_runs 1 1] "if *"]
    set clock [lsearch -all -inline [::lutrim::char::clock_runs stored 1] "if *"]
    set pulse [lsearch -all -inline -regexp [::lutrim::char::toggle_pulse_runs] {^if \$reach}]
    list $delay [expr {$clock eq $delay}] $pulse
} -result {{{if $reach_0 = 1} {if $reach_1 = 1} {if $reach_2 = 1} {if $reach_3 = 1} {if $reach_4 = 1} {if $reach_5 = 1} {if $reach_6 = 1}} 1 {{if $reach_0 = 1} {if $reach_4 = 1} {if $reach_5 = 1} {if $reach_6 = 1}}}

test char-toggle-flop-unguarded {the flip-flop's runs have no guard} -body {
    set ::lutrim::char::vdd 1.2
    llength [lsearch -all -regexp [concat [::lutrim::char::delay_runs] [::lutrim::char::clock_runs] [::lutrim::char::pulse_runs]] {reach}]
} -result 0

test char-toggle-check-levels {the toggle check judges Q high, high, low, low, high, high, low after the seven edges, within 10 % of VDD} -body {
    set ::lutrim::char::vdd 1.2
    set lines [::lutrim::char::toggle_runs]
    set first [lsearch $lines "*echo \"result toggle 0 = *"]
    lmap line [lsearch -all -inline -regexp [lrange $lines 0 $first] {^if q_}] {lrange $line 2 3}
} -result {{< 1.08} {< 1.08} {> 0.12} {> 0.12} {< 1.08} {< 1.08} {> 0.12}}

test char-toggle-reach-lines {the toggle check ends by setting reach_I from the checks of slews 0 to I} -body {
    set ::lutrim::char::vdd 1.2
    lrange [::lutrim::char::toggle_runs] end-8 end
} -result {{set reach_4 = $reach} {if $works_5 = 0} {  set reach = 0} end {set reach_5 = $reach} {if $works_6 = 0} {  set reach = 0} end {set reach_6 = $reach}}

# ngspice reads the count of a repeat inside an if when it reads the if, before the lines above it have run
test char-toggle-repeat-fixed {every repeat of the pulse searches has a fixed count} -body {
    set ::lutrim::char::vdd 1.2
    list [lsearch -all -inline -regexp [concat [::lutrim::char::toggle_pulse_runs] [::lutrim::char::pulse_runs]] {repeat \$}] \
        [lsort -unique [lsearch -all -inline -regexp [::lutrim::char::toggle_pulse_runs] {repeat}]]
} -result {{} {{  repeat 6}}}

test char-toggle-sessions {the toggle cell runs in one session a corner, and the flip-flop in five} -body {
    list [dict keys [::lutrim::char::cell_sessions tspc_div2_1]] [dict keys [::lutrim::char::cell_sessions tspc_dff_1]]
} -result {tables {tables d0 d1 d2 d3}}

# the toggle cell's Liberty, Verilog, datasheet row and second simulation

proc toggle_liberty {results {corner tt}} {
    set root [sandbox::make char]
    sandbox::write [file join $root build lef tspc_div2_1.lef] "MACRO tspc_div2_1\n  SIZE 6.24 BY 3.78 ;\nEND tspc_div2_1\n"
    set saved_root $::lutrim::root
    set ::lutrim::root $root
    try {
        return [::lutrim::char::liberty $corner [dict create tspc_div2_1 $results]]
    } finally {
        set ::lutrim::root $saved_root
        sandbox::remove $root
    }
}

test char-toggle-liberty-function {the toggle cell is a flip-flop clocked by CLK whose next state is its inverse, with no D pin or constraint} -body {
    set text [toggle_liberty $toggle_tt]
    set cell [string range $text [string first "cell (tspc_div2_1)" $text] end]
    list [regexp {ff \(IQ, IQN\) \{\s*clocked_on : "CLK";\s*next_state : "IQN";\s*\}} $cell] \
        [regexp -all -inline {pin \([A-Z]+\)} $cell] [regexp {timing_type : (setup|hold)} $cell] [regexp {function : "IQ";} $cell]
} -result {1 {{pin (CLK)} {pin (Q)}} 0 1}

test char-toggle-liberty-tt {at tt the tables stop at 1.263 ns, where max_transition lies, and name their shorter index} -body {
    set text [toggle_liberty $toggle_tt]
    regexp {cell_rise \(delay_7x7\) \{\s*index_1 \("([^"]*)"\);\s*values \( \\\s*((?:"[^"]*",? \\\s*)+)\);} $text -> index rows
    regexp {rise_constraint \(mpw_4\) \{\s*index_1 \("([^"]*)"\);} $text -> widths
    list [lindex [regexp -inline {max_transition : ([0-9.]+);} $text] 1] $index [llength [regexp -all -inline {"[^"]*"} $rows]] $widths
} -result {1.263 {0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263} 6 {0.0186, 0.51636, 1.263}}

test char-toggle-liberty-middle {a cell that fails from slew 4 on has four rows, max_transition 0.3294 ns and one pulse width} -body {
    set ::lutrim::char::vdd 1.08
    set text [toggle_liberty [cut_at 4] ss]
    regexp {fall_transition \(delay_7x7\) \{\s*index_1 \("([^"]*)"\);} $text -> index
    regexp {fall_constraint \(mpw_4\) \{\s*index_1 \("([^"]*)"\);\s*values \( \\\s*"([^"]*)"} $text -> widths values
    list [lindex [regexp -inline {max_transition : ([0-9.]+);} $text] 1] $index $widths [llength [split $values ,]]
} -result {0.3294 {0.0186, 0.0966, 0.174, 0.3294} 0.0186 1}

test char-toggle-liberty-whole {a cell that toggles at every slew has max_transition at the last one and no index of its own} -body {
    set ::lutrim::char::vdd 1.08
    set text [toggle_liberty $toggle_ss ss]
    set cell [string range $text [string first "cell (tspc_div2_1)" $text] end]
    list [lindex [regexp -inline {max_transition : ([0-9.]+);} $cell] 1] [regexp -all {index_1} $cell]
} -result {2.5074 0}

test char-toggle-liberty-pulse {the toggle's least phases are each the larger of its two Q edges, in either order} -body {
    set out {}
    foreach {high_rise high_fall} {90e-12 80e-12 80e-12 90e-12} {
        set results $toggle_tt
        dict set results "pulse high rise 0" $high_rise
        dict set results "pulse high fall 0" $high_fall
        regexp {rise_constraint \(mpw_4\) \{\s*index_1 \("[^"]*"\);\s*values \( \\\s*"([0-9.e-]+),} [toggle_liberty $results] -> high
        lappend out $high
    }
    set out
} -result {0.09 0.09}

test char-toggle-liberty-clock-energy {CLK carries the energy of its falling edge only, with Q held at the level the when names} -body {
    set results $toggle_tt
    dict set results "clock 0 0 fall_power" 7e-15
    dict set results "clock 0 1 fall_power" 8e-15
    set text [toggle_liberty $results]
    list [regexp {rise_power \(passive_7\)} $text] \
        [regexp -inline {when : "!Q";\s*fall_power \(passive_7\) \{\s*index_1 \("[^"]*"\);\s*values \( \\\s*"[0-9.e-]+,} $text] \
        [regexp -inline {when : "Q";\s*fall_power \(passive_7\) \{\s*index_1 \("[^"]*"\);\s*values \( \\\s*"[0-9.e-]+,} $text]
} -match glob -result {0 {*"0.008,} {*"0.007,}}

test char-toggle-liberty-leakage {the toggle cell's leakage has four states of CLK and Q, and the lost ones are marked} -body {
    set text [toggle_liberty $toggle_tt]
    set cell [string range $text [string first "cell (tspc_div2_1)" $text] end]
    list [lmap {- when} [regexp -all -inline {when : "([!CLKQ&]+)";\s*\}} $cell] {set when}] \
        [lmap {- when} [regexp -all -inline {operating point of ([!CLKQ&]+)} $cell] {set when}]
} -result {{!CLK&!Q !CLK&Q CLK&!Q CLK&Q} {!CLK&Q CLK&!Q}}

test char-toggle-verilog {the toggle model inverts its register on each rising CLK edge from a low start, with the tt delays of slew 1 and load 1} -body {
    set results $toggle_tt
    dict set results "delay 1 1 cell_rise" 300e-12
    dict set results "delay 1 1 cell_fall" 200e-12
    set text [::lutrim::char::verilog tspc_div2_1 $results lutrim_tspc_typ_1p20V_25C]
    list [regexp -inline {module tspc_div2_1 \([^)]*\);} $text] [regexp -inline {initial stored = 1'b0;} $text] \
        [regexp -inline {stored <= !stored;} $text] [regexp -inline {\(posedge CLK => \(Q -: Q\)\) = \([0-9.]+, [0-9.]+\);} $text] \
        [regexp {setuphold} $text]
} -result {{{module tspc_div2_1 (Q, CLK);}} {{initial stored = 1'b0;}} {{stored <= !stored;}} {{(posedge CLK => (Q -: Q)) = (0.3000, 0.2000);}} 0}

proc toggle_row {results} {
    set root [sandbox::make char]
    sandbox::write [file join $root build lef tspc_div2_1.lef] "MACRO tspc_div2_1\n  SIZE 6.24 BY 3.78 ;\nEND tspc_div2_1\n"
    set saved_root $::lutrim::root
    set ::lutrim::root $root
    try {
        return [::lutrim::char::datasheet_row tspc_div2_1 tt $results]
    } finally {
        set ::lutrim::root $saved_root
        sandbox::remove $root
    }
}

test char-toggle-row {the toggle cell's row has no setup, hold or idle energy, and its fan-out of one is its own CLK pin} -body {
    set row [toggle_row $toggle_tt]
    list [lrange $row 0 2] [lrange $row 5 6] [lindex $row 10]
} -result {{tspc_div2_1 tt 23.59} {- -} -}

test char-toggle-row-leakage {the least and greatest leakage are taken in either order of the states} -body {
    set out {}
    foreach values {{1e-9 2e-9 3e-9 4e-9} {4e-9 3e-9 2e-9 1e-9}} {
        set results $toggle_tt
        foreach state {{0 0} {0 1} {1 0} {1 1}} value $values {
            dict set results "leakage $state power" $value
        }
        lappend out [lrange [toggle_row $results] end-1 end]
    }
    set out
} -result {{1.00 4.00} {1.00 4.00}}

proc toggle_cross {args} {
    set results $::toggle_tt
    set cross [dict create \
        "cross delay rise" [dict get $results "delay 1 6 cell_rise"] \
        "cross delay fall" [dict get $results "delay 1 6 cell_fall"] \
        "cross capacitance clock" [expr {([dict get $results "pin clock rise_capacitance"] + [dict get $results "pin clock fall_capacitance"]) / 2}]]
    set sum [expr {1e-15 * 1.2 * 1.2}]
    foreach key {"delay 1 0 rise_power" "delay 1 0 fall_power" "clock 1 1 fall_power" "clock 1 0 fall_power"} {
        set sum [expr {$sum + [dict get $results $key]}]
    }
    dict set cross "cross energy" $sum
    foreach {key factor} $args {
        dict set cross $key [expr {[dict get $cross $key] * $factor}]
    }
    set offs {}
    foreach check [::lutrim::char::cross_checks $results $cross clock] {
        lassign $check ok line
        if {!$ok} {
            lappend offs [lindex $line 0]
        }
    }
    return $offs
}

test char-toggle-cross {the toggle's second simulation has no D, and its energy holds no D edges} -body {
    list [toggle_cross] [toggle_cross "cross energy" 1.11] [toggle_cross "cross delay fall" 0.96] [toggle_cross "cross capacitance clock" 1.2]
} -result {{} energy delay capacitance}

test char-toggle-cross-deck {the toggle's second simulation has no D source and starts with Q high} -body {
    set lines [split [::lutrim::char::cross_deck tspc_div2_1 [file join $cases toggle_ports.spice]] \n]
    list [lsearch -all -inline $lines "vdata *"] [lsearch -all -inline -regexp $lines {^\.(nodeset|ic) }] [lsearch -all -inline $lines "*data_*"]
} -result {{} {{.nodeset v(output) = {1*vdd}} {.nodeset v(xcell.qb) = {(1-1)*vdd}} {.ic v(xcell.qb) = {(1-1)*vdd}}} {}}

test char-command-missing-member {a library cell without results of its own fails the Liberty} -setup {
    set copy [char_copy]
} -body {
    set result [char_run $copy tspc_dff_1]
    list [dict get $result status] [string match "lutrim: no results of tspc_div2_1 *" [string trim [dict get $result stderr]]]
} -cleanup {
    sandbox::remove $copy
} -result {1 1}

file delete -force $scratch
cleanupTests
