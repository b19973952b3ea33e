package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

set chars [file join $::sandbox::root tests cases char]
set cases [file join $::sandbox::root tests cases deck]
set scratch [file join $::sandbox::root build tests deck.[pid]]
file mkdir $scratch
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /nokit
}

proc fails {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [list 1 $message]
    }
    return [list 0 {}]
}

# A deck of one run at VDD 1.2 V: CLK rises at 1 ns and falls at 3 ns, D rises at 0.5 ns,
# each edge 30 ps long, and Q starts low; the ideal cell's Q rises at the 50 % crossing of
# CLK, 1.015 ns. Options replace the sources, the load and the control lines.
proc deck {args} {
    set settings [dict merge {
        clock {0 0 1n 0 1.03n 1.2 3n 1.2 3.03n 0}
        data {0 0 0.5n 0 0.53n 1.2}
        load 0.001p
        stored 0
        control {"tran 10p 4n"}
        instance {}
        nodeset {".nodeset v(output) = {stored*vdd}"}
    } $args]
    set lines [list "* a deck of the deck tests" ".param vdd = 1.2" ".param load = [dict get $settings load]" \
        ".param stored = [dict get $settings stored]" \
        "vpower power 0 {vdd}" \
        "vclock clock 0 pwl([dict get $settings clock])"]
    if {[dict get $settings data] ne ""} {
        lappend lines "vdata data 0 pwl([dict get $settings data])"
    }
    lappend lines {*}[dict get $settings instance] "cload output 0 {load}" {*}[dict get $settings nodeset] \
        ".control" {*}[dict get $settings control] ".endc" ".end"
    return [join $lines \n]\n
}

# the findings of a deck without their line numbers
proc findings {text} {
    lmap finding [::lutrim::deck::check $text] {
        regsub {^[0-9]+: } $finding ""
    }
}

# the control lines of one run that stops at STOP, with MEASURES after it
proc run {stop args} {
    return [list "tran 10p $stop" "let supply_power = -1.2 * i(vpower)" {*}$args]
}

test deck-fits {a run that settles, with a delay, a transition, an energy and a leakage window, fits} -body {
    findings [deck control [run 4n \
        "meas tran cell_rise trig v(clock) val=0.6 rise=1 targ v(output) val=0.6 rise=1" \
        "meas tran rise_transition trig v(output) val=0.24 rise=1 targ v(output) val=0.96 rise=1" \
        "meas tran rise_energy integ supply_power from=1n to=2.9n" \
        "meas tran rise_leak avg supply_power from=2.8n to=2.9n" \
        "meas tran clock_charge integ i(vclock) from=1n to=1.5n"]]
} -result {}

# the least settling time is 0.5 ns plus 30 ns per pF: 0.53 ns at 1 fF, 9.5 ns at 300 fF

test deck-stop-just-short {a run that stops 0.52 ns after its last edge at 1 fF is too short, and 0.54 ns is not} -body {
    list [findings [deck control [run 3.55n]]] [findings [deck control [run 3.57n]]]
} -result {{{the run stops 0.52 ns after its last edge ends, less than the 0.53 ns it needs to settle}} {}}

test deck-stop-load {at 300 fF a run needs 9.5 ns after its last edge: 9.4 ns fails and 9.6 ns passes} -body {
    list [llength [findings [deck load 0.3p control [run 12.43n]]]] [llength [findings [deck load 0.3p control [run 12.63n]]]]
} -result {1 0}

test deck-stop-last-edge-either-source {the last edge is the one that ends last, of CLK or of D, in either order} -body {
    set late_data {0 0 0.5n 0 0.53n 1.2 3.5n 1.2 3.53n 0}
    set late_clock {0 0 1n 0 1.03n 1.2 3.6n 1.2 3.63n 0}
    list [findings [deck data $late_data control [run 4.05n]]] [findings [deck data $late_data control [run 4.07n]]] \
        [findings [deck clock $late_clock control [run 4.15n]]] [findings [deck clock $late_clock control [run 4.17n]]]
} -result {{{the run stops 0.52 ns after its last edge ends, less than the 0.53 ns it needs to settle}} {} {{the run stops 0.52 ns after its last edge ends, less than the 0.53 ns it needs to settle}} {}}

test deck-trigger-wrong-edge {a delay that triggers on the clock edge after the one that moves Q fails} -body {
    findings [deck clock {0 0 1n 0 1.03n 1.2 2n 1.2 2.03n 0 3n 0 3.03n 1.2} control [run 4n \
        "meas tran cell_rise trig v(clock) val=0.6 rise=2 targ v(output) val=0.6 td=1n rise=1"]]
} -result {{measure cell_rise triggers on the clock edge at 3 ns, but the output edge it targets is moved by the clock edge at 1 ns} {measure cell_rise ends before it starts}}

test deck-trigger-right-edge {the same delay on the second rising edge with D low there targets the Q fall it moves} -body {
    findings [deck clock {0 0 1n 0 1.03n 1.2 2n 1.2 2.03n 0 3n 0 3.03n 1.2} data {0 0 0.5n 0 0.53n 1.2 2.2n 1.2 2.23n 0} \
        control [run 4n "meas tran cell_fall trig v(clock) val=0.6 rise=2 targ v(output) val=0.6 td=3n fall=1"]]
} -result {}

test deck-transition-two-edges {a transition from one output edge to the next fails} -body {
    findings [deck clock {0 0 1n 0 1.03n 1.2 2n 1.2 2.03n 0 3n 0 3.03n 1.2} data {0 0 0.5n 0 0.53n 1.2 2.2n 1.2 2.23n 0} \
        control [run 4n "meas tran fall_transition trig v(output) val=0.96 rise=1 targ v(output) val=0.24 fall=1"]]
} -result {{measure fall_transition starts on the output edge of the clock edge at 1 ns and ends on that of 3 ns}}

test deck-trigger-missing {a delay whose output edge never comes fails} -body {
    findings [deck data {0 0 5n 0 5.03n 1.2} control [run 4n \
        "meas tran cell_rise trig v(clock) val=0.6 rise=1 targ v(output) val=0.6 rise=1"]]
} -result {{measure cell_rise: its target has no first rise of v(output) after 0 ns}}

# a finding on a later edge names it by its ordinal: Q rises once and CLK rises once in the deck
test deck-second-edge-target {a delay that targets a second Q rise, which never comes, names the second rise} -body {
    findings [deck control [run 4n \
        "meas tran cell_rise trig v(clock) val=0.6 rise=1 targ v(output) val=0.6 rise=2"]]
} -result {{measure cell_rise: its target has no second rise of v(output) after 0 ns}}

test deck-second-edge-trigger {a delay that triggers on a second CLK rise, which never comes, names the second rise} -body {
    findings [deck control [run 4n \
        "meas tran cell_rise trig v(clock) val=0.6 rise=2 targ v(output) val=0.6 rise=1"]]
} -result {{measure cell_rise: its trigger has no second rise of v(clock) after 0 ns}}

test deck-second-edge-cross {a transition to the second crossing of Q, which crosses once, names the second cross} -body {
    findings [deck control [run 4n \
        "meas tran rise_transition trig v(output) val=0.24 rise=1 targ v(output) val=0.96 cross=2"]]
} -result {{measure rise_transition: its target has no second cross of v(output) after 0 ns}}

test deck-later-edge {a finding on a count past the tenth is a finding, with the count's ordinal, not an error} -body {
    list [findings [deck control [run 4n "meas tran cell_rise trig v(clock) val=0.6 rise=1 targ v(output) val=0.6 rise=7"]]] \
        [findings [deck control [run 4n "meas tran cell_rise trig v(clock) val=0.6 rise=1 targ v(output) val=0.6 rise=12"]]]
} -result {{{measure cell_rise: its target has no seventh rise of v(output) after 0 ns}} {{measure cell_rise: its target has no 12th rise of v(output) after 0 ns}}}

test deck-ordinal {the ordinal names of counts: words up to the tenth, then numbers with their suffix} -body {
    lmap count {1 2 3 4 5 6 7 8 9 10 11 12 13 14 21 22 23 24 101 102 111 112 113 121} {::lutrim::deck::ordinal $count}
} -result {first second third fourth fifth sixth seventh eighth ninth tenth 11th 12th 13th 14th 21st 22nd 23rd 24th 101st 102nd 111th 112th 113th 121st}

test deck-energy-settle {an energy window that ends 0.52 ns after its edges fails, and one of 0.54 ns does not} -body {
    list [findings [deck control [run 4n "meas tran rise_energy integ supply_power from=1n to=1.55n"]]] \
        [findings [deck control [run 4n "meas tran rise_energy integ supply_power from=1n to=1.57n"]]]
} -result {{{measure rise_energy: the clock edge of 1 ns ends 0.52 ns before the window does, less than the 0.53 ns it needs to settle} {measure rise_energy: the output edge of 1.015 ns ends 0.52 ns before the window does, less than the 0.53 ns it needs to settle}} {}}

test deck-energy-empty {an energy window with no edge fails} -body {
    findings [deck control [run 4n "meas tran rise_energy integ supply_power from=1.5n to=2.5n"]]
} -result {{measure rise_energy: its window holds no edge}}

test deck-energy-opens-late {an energy window that opens while its edge moves fails} -body {
    findings [deck control [run 4n "meas tran rise_energy integ supply_power from=1.02n to=2.5n"]]
} -result {{measure rise_energy: the clock edge of 1 ns is still moving when its window opens at 1.02 ns} {measure rise_energy: the output edge of 1.015 ns is still moving when its window opens at 1.02 ns} {measure rise_energy: its window holds no edge}}

test deck-leak-edge {a leakage window in which an edge starts fails} -body {
    findings [deck control [run 4n "meas tran rise_leak avg supply_power from=2.95n to=3.05n"]]
} -result {{measure rise_leak: the clock edge of 3 ns moves within its leakage window}}

test deck-leak-moving {a leakage window that opens while an edge moves fails} -body {
    findings [deck control [run 4n "meas tran rise_leak avg supply_power from=3.01n to=3.1n"]]
} -result {{measure rise_leak: the clock edge of 3 ns is still moving when its window opens at 3.01 ns}}

test deck-leak-edge-inside {a leakage window that holds a whole edge fails} -body {
    findings [deck control [run 4n "meas tran rise_leak avg supply_power from=2.9n to=3.1n"]]
} -result {{measure rise_leak: the clock edge of 3 ns moves within its leakage window}}

test deck-charge-whole {a pin's charge window that cuts its edge fails, and one without an edge of the pin fails} -body {
    list [findings [deck control [run 4n "meas tran clock_charge integ i(vclock) from=1n to=1.02n"]]] \
        [findings [deck control [run 4n "meas tran data_charge integ i(vdata) from=1n to=1.5n"]]]
} -result {{{measure clock_charge: the clock edge of 1 ns ends after the window} {measure clock_charge holds no whole edge of clock}} {{measure data_charge holds no whole edge of data}}}

test deck-window-outside {a window past the run's end fails} -body {
    findings [deck control [run 4n "meas tran rise_energy integ supply_power from=1n to=4.5n"]]
} -result {{measure rise_energy: its window 1 to 4.5 ns lies not within the run of 4 ns}}

test deck-judge-early {Q read 0.52 ns after the last edge fails, and 0.54 ns does not} -body {
    list [findings [deck control [run 4n "meas tran output_now find v(output) at=3.55n"]]] \
        [findings [deck control [run 4n "meas tran output_now find v(output) at=3.57n"]]]
} -result {{{measure output_now reads v(output) at 3.55 ns, before the clock edge of 3 ns has settled}} {}}

test deck-level {a source that drives twice VDD fails} -body {
    findings [deck data {0 0 0.5n 0 0.53n 2.4} control [run 4n]]
} -result {{the source of data drives 2.4 V at 0.53 ns, neither 0 nor VDD}}

test deck-time-back {a source whose times go back fails} -body {
    findings [deck clock {0 0 1n 0 1.03n 1.2 1.02n 1.2 3.03n 0} control [run 4n]]
} -result {{the source of clock goes back in time from 1.03 to 1.02 ns}}

test deck-no-reset {a run after alterparam without reset fails} -body {
    findings [deck control [list "alterparam load = 0.002p" {*}[run 4n]]]
} -result {{a transient runs after alterparam without reset, so the new parameters are not used}}

test deck-alterparam {alterparam with reset moves an edge, and the run is judged with it} -body {
    set text [deck clock {0 0 1n 0 1.03n 1.2 {a2} 1.2 {a2+30p} 0} control [list "alterparam a2 = 3.6n" "reset" {*}[run 4.15n]]]
    set text [string map [list ".param vdd = 1.2" ".param vdd = 1.2\n.param a2 = 3n"] $text]
    findings $text
} -result {{the run stops 0.52 ns after its last edge ends, less than the 0.53 ns it needs to settle}}

test deck-search {a halving search runs as ngspice runs it, with the ideal cell's Q judging each try} -body {
    set text [deck clock {0 0 {a1} 0 {a1+30p} 1.2} data {0 0 0.5n 0 0.53n 1.2} control {
        {set low = 0.1n} {set high = 1n} {repeat 4} {  let middle = ($low + $high) / 2} {  set offset = "$&middle"}
        {  alterparam a1 = $offset} {  reset} {  let stop_at = $offset + 1.2n} {  set stop_at = "$&stop_at"} {  tran 10p $stop_at}
        {  meas tran output_now find v(output) at=$stop_at}
        {  if output_now >= 1.08} {    set high = $offset} {  else} {    set low = $offset} {  end} {end}
        {echo "result search = $high"}}]
    set text [string map [list ".param vdd = 1.2" ".param vdd = 1.2\n.param a1 = 1n"] $text]
    set result [::lutrim::deck::interpret $text]
    list [dict get $result findings] [dict get $result printed]
} -result {{} {{result search = 5.5e-10}}}

test deck-op-no-reset {an operating point after alterparam without reset fails} -body {
    findings [deck control [list "alterparam stored = 1" "op"]]
} -result {{an operating point runs after alterparam without reset, so the new parameters are not used}}

test deck-target-not-output {a delay whose target is an input fails} -body {
    findings [deck control [run 4n "meas tran skew trig v(data) val=0.6 rise=1 targ v(clock) val=0.6 rise=1"]]
} -result {{measure skew targets v(clock), not the output}}

test deck-trigger-past-end {a delay whose trigger crosses after the run's end matches no output edge and fails} -body {
    findings [deck clock {0 0 1n 0 1.03n 1.2 2n 1.2 2.03n 0 3.9n 0 4.3n 1.2} data {0 0 0.5n 0 0.53n 1.2 2.2n 1.2 2.23n 0} control [list "tran 10p 4n" \
        "meas tran cell_fall trig v(clock) val=0.6 rise=2 targ v(output) val=0.6 fall=1"]]
} -result {{the run stops -0.3 ns after its last edge ends, less than the 0.53 ns it needs to settle} {measure cell_fall: its target has no first fall of v(output) after 0 ns}}

test deck-judge-after-end {Q read after the run's end fails} -body {
    findings [deck control [run 4n "meas tran output_now find v(output) at=4.5n"]]
} -result {{measure output_now reads at 4.5 ns, after the run's end}}

# decks that cannot be read fail rather than pass

test deck-unread-statement {an unknown control statement fails} -body {
    fails {::lutrim::deck::check [deck control [list "tran 10p 4n" "plot v(output)"]]}
} -result {1 {line 12: unread statement: plot v(output)}}

test deck-unknown-vector {a measure of an unknown vector fails} -body {
    fails {::lutrim::deck::check [deck control [list "tran 10p 4n" "let energy = rise_energy * 2"]]}
} -result {1 {line 12: no vector rise_energy in 'rise_energy * 2'}}

test deck-no-control {a deck without .control fails} -body {
    fails {::lutrim::deck::check "* nothing\n.param vdd = 1.2\n.end\n"}
} -result {1 {the deck has no .control section}}

test deck-no-endc {a .control without .endc fails} -body {
    fails {::lutrim::deck::check [string map {.endc ""} [deck]]}
} -result {1 {the deck's .control section has no .endc}}

test deck-no-clock {a deck with no source on the clock fails} -body {
    fails {::lutrim::deck::check [regsub -line {^vclock .*$} [deck] ""]}
} -result {1 {no source drives clock}}

test deck-if-open {an if without end fails} -body {
    fails {::lutrim::deck::check [deck control [list "tran 10p 4n" "if 1 = 1" "echo yes"]]}
} -result {1 {line 12: if without end}}

test deck-unread-measure {a measure of an unknown kind fails} -body {
    fails {::lutrim::deck::check [deck control [run 4n "meas tran peak max v(output) from=1n to=2n"]]}
} -result {1 {line 13: unread measure kind max: meas tran peak max v(output) from=1n to=2n}}

test deck-measure-before-run {a measure before any transient fails} -body {
    fails {::lutrim::deck::check [deck control [list "meas tran at find v(output) at=1n"]]}
} -result {1 {line 11: measure at follows no transient}}

test deck-command-missing {lutrim deck with a missing file fails} -body {
    set copy [sandbox::make deck]
    set result [sandbox::run $copy deck build/nothing.sp]
    sandbox::remove $copy
    list [dict get $result status] [string match "lutrim: no deck */build/nothing.sp" [string trim [dict get $result stderr]]]
} -result {1 1}

# the ideal toggle cell: where the cell instance has no data node, Q inverts at each rising
# crossing of CLK. CLK rises at 1 and 3 ns, so Q rises at 1.015 ns and falls at 3.015 ns.

set toggle_clock {0 0 1n 0 1.03n 1.2 2n 1.2 2.03n 0 3n 0 3.03n 1.2}
set toggle_cell {"xcell output clock power 0 tspc_div2_1"}
set flop_cell {"xcell output clock data power 0 tspc_dff_1"}
set toggle_delays [list \
    "meas tran cell_rise trig v(clock) val=0.6 rise=1 targ v(output) val=0.6 rise=1" \
    "meas tran cell_fall trig v(clock) val=0.6 rise=2 targ v(output) val=0.6 td=3n fall=1"]

test deck-toggle-fits {a toggle deck without a D source, whose Q rises on the first rising CLK edge and falls on the second, fits} -body {
    findings [deck clock $toggle_clock data "" instance $toggle_cell control [run 4n {*}$toggle_delays]]
} -result {}

test deck-toggle-starts-high {a toggle that starts high falls on the first rising edge and rises on the second} -body {
    findings [deck clock $toggle_clock data "" instance $toggle_cell stored 1 control [run 4n \
        "meas tran cell_fall trig v(clock) val=0.6 rise=1 targ v(output) val=0.6 fall=1" \
        "meas tran cell_rise trig v(clock) val=0.6 rise=2 targ v(output) val=0.6 td=3n rise=1"]]
} -result {}

test deck-toggle-flop-differs {the same measures with a flip-flop instance and D held high find no Q fall} -body {
    findings [deck clock $toggle_clock instance $flop_cell control [run 4n {*}$toggle_delays]]
} -result {{measure cell_fall: its target has no first fall of v(output) after 3 ns}}

test deck-toggle-wrong-edge {a toggle's fall delay that triggers on the first rising edge fails} -body {
    findings [deck clock $toggle_clock data "" instance $toggle_cell control [run 4n \
        "meas tran cell_fall trig v(clock) val=0.6 rise=1 targ v(output) val=0.6 fall=1"]]
} -result {{measure cell_fall triggers on the clock edge at 1 ns, but the output edge it targets is moved by the clock edge at 3 ns}}

test deck-toggle-unknown {a toggle with no stored value at the start never moves Q} -body {
    findings [deck clock $toggle_clock data "" instance $toggle_cell nodeset {} control [run 4n [lindex $toggle_delays 0]]]
} -result {{measure cell_rise: its target has no first rise of v(output) after 0 ns}}

test deck-toggle-judge {Q read between the edges is high, and low after the second rising edge} -body {
    set result [::lutrim::deck::interpret [deck clock $toggle_clock data "" instance $toggle_cell control [run 4n \
        "meas tran q_1 find v(output) at=1.9n" "meas tran q_2 find v(output) at=2.9n" "meas tran q_3 find v(output) at=3.99n" \
        {echo "result q = $&q_1 $&q_2 $&q_3"}]]]
    list [dict get $result findings] [dict get $result printed]
} -result {{} {{result q = 1.2 1.2 0}}}

test deck-toggle-flop-needs-data {a flip-flop instance without a D source fails, and a toggle instance does not need one} -body {
    list [fails {::lutrim::deck::check [deck data "" instance $flop_cell]}] [fails {::lutrim::deck::check [deck data "" instance $toggle_cell]}]
} -result {{1 {no source drives data}} {0 {}}}

# the decks that lutrim char writes, for every cell at both corners and the second simulation

foreach {cell netlist} [list tspc_dff_1 [file join $chars ports.spice] sg13g2_dfrbp_1 [file join $chars kit_ports.spice] \
        tspc_div2_1 [file join $chars toggle_ports.spice]] {
    foreach corner {tt ss} {
        test deck-char-$cell-$corner "the characterisation deck of $cell at $corner fits its edges" -body {
            ::lutrim::deck::check [::lutrim::char::deck $cell $netlist $corner]
        } -result {}
    }
    test deck-char-$cell-cross "the second simulation of $cell fits its edges" -body {
        ::lutrim::deck::check [::lutrim::char::cross_deck $cell $netlist]
    } -result {}
}

test deck-char-printed {the tt deck of tspc_dff_1 prints every result that the Liberty reads, once} -body {
    set printed [dict get [::lutrim::deck::interpret [::lutrim::char::deck tspc_dff_1 [file join $chars ports.spice] tt]] printed]
    set keys [lmap line $printed {
        if {![regexp {^result (.*) = } $line -> key]} continue
        set key
    }]
    list [llength $keys] [llength [lsort -unique $keys]] \
        [expr {"delay 6 6 rise_tail" in $keys}] [expr {"pulse low fall 3" in $keys}] [expr {"hold fall 3 3" in $keys}]
} -result {748 748 1 1 1}

test deck-char-toggle-printed {the tt deck of tspc_div2_1 prints the toggle check and every result that its Liberty reads, once} -body {
    set printed [dict get [::lutrim::deck::interpret [::lutrim::char::deck tspc_div2_1 [file join $chars toggle_ports.spice] tt]] printed]
    set keys [lmap line $printed {
        if {![regexp {^result (.*) = } $line -> key]} continue
        set key
    }]
    list [llength $keys] [llength [lsort -unique $keys]] [lsearch -all -inline $keys "toggle *"] \
        [expr {"delay 6 6 fall_tail" in $keys}] [expr {"pulse low fall 3" in $keys}] [expr {"clock 6 1 fall_power" in $keys}] \
        [llength [lsearch -all $keys "leakage *"]] [llength [lsearch -all -regexp $keys {^(setup|hold|data) }]]
} -result {497 497 {{toggle 0} {toggle 1} {toggle 2} {toggle 3} {toggle 4} {toggle 5} {toggle 6}} 1 1 1 8 0}

# deliberate test bugs: each patch, applied to a copy of lutrim/, makes the deck of that copy fail

proc patched {patch cell corner {netlist ports.spice}} {
    set copy [file join $::scratch [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::sandbox::root lutrim] $copy
    if {[catch {exec patch -p1 -d $copy -i $patch --no-backup-if-mismatch} message]} {
        error "the patch [file tail $patch] does not apply: $message"
    }
    set child [interp create]
    try {
        $child eval [list namespace eval ::lutrim {}]
        $child eval [list set ::lutrim::root $copy]
        $child eval [list set dir [file join $copy lutrim]]
        $child eval {source [file join $dir pkgIndex.tcl]; package require lutrim}
        set text [$child eval [list ::lutrim::char::deck $cell [file join $::chars $netlist] $corner]]
        return [$child eval [list ::lutrim::deck::check $text]]
    } finally {
        interp delete $child
    }
}

# the first finding of each kind, so that a result names what each patch breaks
proc kinds {findings} {
    set seen [dict create]
    foreach finding $findings {
        regsub {^[0-9]+: } $finding "" message
        regsub -all {[-+]?[0-9][0-9.]*} $message N message
        dict set seen $message 1
    }
    return [lsort [dict keys $seen]]
}

test deck-patch-cell-rise {a rise delay on the third clock edge is found} -body {
    kinds [patched [file join $cases cell_rise_third_edge.patch] tspc_dff_1 tt]
} -result {{measure cell_rise ends before it starts} {measure cell_rise triggers on the clock edge at N ns, but the output edge it targets is moved by the clock edge at N ns}}

test deck-patch-clock-stop {clock runs that stop before their last edge settles are found} -body {
    kinds [patched [file join $cases clock_run_short.patch] tspc_dff_1 tt]
} -result {{measure clock_fall_before: the clock edge of N ns is still moving when its window opens at N ns} {measure clock_fall_energy: its window N to N ns lies not within the run of N ns} {measure clock_fall_energy: its window holds no edge} {measure clock_fall_energy: the clock edge of N ns ends N ns before the window does, less than the N ns it needs to settle} {measure clock_fall_leak: the clock edge of N ns is still moving when its window opens at N ns} {measure clock_rise_before: its window N to N ns lies not within the run of N ns} {measure clock_rise_energy: its window N to N ns lies not within the run of N ns} {measure clock_rise_leak: its window N to N ns lies not within the run of N ns} {the run stops N ns after its last edge ends, less than the N ns it needs to settle}}

test deck-patch-falling-data {a falling D edge driven to twice VDD is found} -body {
    kinds [patched [file join $cases falling_data_level.patch] tspc_dff_1 ss]
} -result {{the source of data drives N V at N ns, neither N nor VDD}}

test deck-patch-short-settle {delay runs that give Q 12 ns per pF are found at the heavy loads} -body {
    kinds [patched [file join $cases short_settle.patch] tspc_dff_1 ss]
} -result {{measure fall_energy: the clock edge of N ns ends N ns before the window does, less than the N ns it needs to settle} {measure fall_energy: the output edge of N ns ends N ns before the window does, less than the N ns it needs to settle} {measure rise_energy: the clock edge of N ns ends N ns before the window does, less than the N ns it needs to settle} {measure rise_energy: the output edge of N ns ends N ns before the window does, less than the N ns it needs to settle} {the run stops N ns after its last edge ends, less than the N ns it needs to settle}}

test deck-patch-toggle-counts {toggle delay runs that count the edges as a flip-flop's, after a pulse that sets the state, are found} -body {
    kinds [patched [file join $cases toggle_flop_count.patch] tspc_div2_1 tt toggle_ports.spice]
} -result {{measure cell_fall: its trigger has no third rise of v(clock) after N ns} {measure cell_rise ends before it starts} {measure cell_rise triggers on the clock edge at N ns, but the output edge it targets is moved by the clock edge at N ns}}

file delete -force $scratch
cleanupTests
