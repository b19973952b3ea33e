package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

set cases [file join $::sandbox::root tests cases counter]
set scratch [file join $::sandbox::root build tests counter.[pid]]
file mkdir $scratch

proc fails {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [list 1 $message]
    }
    return [list 0 {}]
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    sandbox::write $path $text
    return $path
}

# a period record: start, wanted N, counted input periods, judged right
proc judged {records} {
    return [lmap record $records {lindex $record 3}]
}

# extracted netlist

test counter-ports {the flat cell becomes tspc_counter with the bench's port order} -body {
    set text [::lutrim::counter::rename_ports [sandbox::read [file join $cases flat.spice]]]
    list [regexp -inline -line {^\.subckt .*$} $text] [regexp -all {N\[} $text] [regexp -all {N_0} $text]
} -result {{{.subckt tspc_counter CLK N_0 N_1 N_2 N_3 N_4 MC FOUT VDD VSS}} 0 2}

test counter-port-missing {a netlist without MC fails} -body {
    set text [string map {" MC " " "} [sandbox::read [file join $cases flat.spice]]]
    fails {::lutrim::counter::rename_ports $text}
} -result {1 {the extracted counter has no port MC}}

test counter-port-extra {a port that the bench does not drive fails} -body {
    set text [string map {" VSS\n" " VSS RESET\n"} [sandbox::read [file join $cases flat.spice]]]
    fails {::lutrim::counter::rename_ports $text}
} -result {1 {the extracted counter has a port RESET that the bench does not drive}}

test counter-no-subcircuit {a netlist without the flat cell fails} -body {
    fails {::lutrim::counter::rename_ports "* empty\n.end\n"}
} -result {1 {the extracted counter has no subcircuit flat}}

test counter-no-device {a netlist with no transistor fails} -body {
    set text [regsub -all -line {^X.*$} [sandbox::read [file join $cases flat.spice]] ""]
    fails {::lutrim::counter::rename_ports $text}
} -result {1 {the extracted counter holds no transistor}}

# the range of N

test counter-divisor {codes 0 and 1 divide by 32 and 33, codes 2 and 3 lie outside the range} -body {
    lmap code {0 1 2 3 4 31} {::lutrim::counter::divisor $code}
} -result {32 33 0 0 4 31}

test counter-ranges {the sessions cover 33 down to 4 once, each from its top down} -body {
    set ranges [::lutrim::counter::ranges]
    set values {}
    foreach range $ranges {
        lassign $range high low
        for {set value $high} {$value >= $low} {incr value -1} {
            lappend values $value
        }
    }
    list [llength $ranges] [lindex $values 0] [lindex $values end] [llength $values] \
        [llength [lsort -unique $values]]
} -result {6 33 4 30 30}

test counter-sweep-start {a session starts with the code of its top N on the port} -body {
    set values [::lutrim::counter::sweep_values 33 29 5e9 data.txt]
    list [dict get $values ic0] [dict get $values ic1] [dict get $values ic4] [dict get $values count3]
} -result {1 0 0 one_d}

test counter-chirp-start {a rising run starts at its odd N and steps N[0] only} -body {
    set short [::lutrim::counter::chirp_values 5e9 data.txt 5 60]
    set long [::lutrim::counter::chirp_values 5e9 data.txt 33 16]
    list [dict get $short ic0] [dict get $short ic2] [dict get $short count0] [dict get $short count1] \
        [dict get $short f0] [dict get $long ic0] [dict get $long ic1] [dict get $long ic4]
} -result {1 1 one_d zero_d 3000000000.0 1 0 0}

# the waveform

test counter-wave {a waveform reads into time, FOUT, five N bits and the current} -body {
    set rows [::lutrim::counter::read_wave [file join $cases wave.txt]]
    list [llength $rows] [llength [lindex $rows 0]]
} -result {9 8}

test counter-wave-missing {a missing waveform fails} -body {
    lindex [fails {::lutrim::counter::read_wave [file join $scratch none.txt]}] 1
} -match glob -result {no counter waveform *none.txt}

test counter-wave-columns {a line with a column missing fails} -body {
    set path [scratch_file short.txt "0 0 0 0 0 0 0 0 0 0 0 0 0\n1 1 1 1 1 1 1 1 1 1 1 1 1 1\n"]
    lindex [fails {::lutrim::counter::read_wave $path}] 1
} -match glob -result {*line 1 has 13 columns, not 14}

test counter-wave-garbled {a word that is not a number fails} -body {
    set path [scratch_file garbled.txt "0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1 1 1 1 1 1 1 nan? 1 1 1 1 1 1\n"]
    lindex [fails {::lutrim::counter::read_wave $path}] 1
} -match glob -result {*line 2 holds 'nan?', not a number}

test counter-wave-empty {an empty waveform fails} -body {
    set path [scratch_file empty.txt "\n"]
    lindex [fails {::lutrim::counter::read_wave $path}] 1
} -match glob -result {*holds no waveform}

test counter-rises {rising FOUT crossings at half the supply, with the code on the port} -body {
    set rows [::lutrim::counter::read_wave [file join $cases wave.txt]]
    lmap rise [::lutrim::counter::rises $rows 1.2] {
        list [format %.3f [expr {1e9 * [lindex $rise 0]}]] [lindex $rise 1]
    }
} -result {{1.000 5} {2.000 5} {3.000 4}}

# judging periods

test counter-cycles {input periods of a rising clock, by hand: 1 GHz rising 1 GHz/ns over 0 to 2 ns} -body {
    format %.3f [::lutrim::counter::cycles 0 2e-9 1e9 1e18]
} -result 4.000

test counter-cycles-ramp {by hand: 1 GHz, rising 1 GHz/ns from 1 ns, gives 3 + 2 periods over 0 to 3 ns} -body {
    list [format %.3f [::lutrim::counter::cycles 0 3e-9 1e9 1e18 1e-9]] \
        [format %.3g [::lutrim::counter::frequency 3e-9 1e9 1e18 1e-9]] \
        [format %.3g [::lutrim::counter::frequency 0.5e-9 1e9 1e18 1e-9]]
} -result {5.000 3e+09 1e+09}

test counter-cycles-jump {by hand: 1 GHz stepping up by 1 GHz at 1 ns gives 3 + 2 periods over 0 to 3 ns} -body {
    list [format %.3f [::lutrim::counter::cycles 0 3e-9 1e9 0 1e-9 1e9]] \
        [format %.3g [::lutrim::counter::frequency 2e-9 1e9 0 1e-9 1e9]] \
        [format %.3g [::lutrim::counter::frequency 0.5e-9 1e9 0 1e-9 1e9]]
} -result {5.000 2e+09 1e+09}

test counter-sweep-jump {a sweep starts at 0.6 of the design frequency and steps up to it at the release} -body {
    set values [::lutrim::counter::sweep_values 33 29 5e9 data.txt]
    list [dict get $values f0] [dict get $values jump] [dict get $values release] [dict exists $values ramp]
} -result {3000000000.0 2000000000.0 16.6667n 0}

test counter-seconds {a deck's time in ns reads as seconds, and anything else fails} -body {
    list [::lutrim::counter::seconds 16.6667n] [lindex [fails {::lutrim::counter::seconds 16.6667}] 1]
} -result {1.66667e-8 {'16.6667' is no time in ns}}

test counter-right {a period of exactly N input periods is right} -body {
    judged [::lutrim::counter::periods {{-1e-9 5} {0 5} {1e-9 5}} 5e9 0 0]
} -result 1

test counter-wrong-n {a period one input period long is wrong} -body {
    judged [::lutrim::counter::periods {{-1e-9 5} {0 5} {1.2e-9 5}} 5e9 0 0]
} -result 0

test counter-settle {a period 0.24 input periods off passes and one 0.26 off fails} -body {
    set inside [::lutrim::counter::periods [list {-1e-9 5} {0 5} [list [expr {5.24 / 5e9}] 5]] 5e9 0 0]
    set outside [::lutrim::counter::periods [list {-1e-9 5} {0 5} [list [expr {5.26 / 5e9}] 5]] 5e9 0 0]
    set below [::lutrim::counter::periods [list {-1e-9 5} {0 5} [list [expr {4.74 / 5e9}] 5]] 5e9 0 0]
    concat [judged $inside] [judged $outside] [judged $below]
} -result {1 0 0}

test counter-outside {a period loaded with a code outside the range is wrong} -body {
    judged [::lutrim::counter::periods {{-0.4e-9 2} {0 2} {0.4e-9 2}} 5e9 0 0]
} -result 0

test counter-release {periods that start before the release are not judged} -body {
    llength [::lutrim::counter::periods {{0 5} {1e-9 5} {2e-9 5} {3e-9 5}} 5e9 0 0.5e-9]
} -result 2

test counter-held {a period whose N changed at its start is not judged, whatever its length} -body {
    set records [::lutrim::counter::periods {{0 6} {1.2e-9 5} {2.2e-9 5} {3.2e-9 4} {4.0e-9 4} {4.8e-9 4}} 5e9 0 0]
    lmap record $records {list [lindex $record 1] [lindex $record 3]}
} -result {{5 1} {4 1}}

test counter-wrong-list {an N is wrong if any period of it is wrong, in either order, or if none was seen} -body {
    set good {0 6 6.0 1}
    set bad {0 6 7.0 0}
    set five {0 5 5.0 1}
    list [::lutrim::counter::wrong [list $good $bad $five] 5 7] [::lutrim::counter::wrong [list $bad $good $five] 5 7]
} -result {{6 7} {6 7}}

test counter-highest {the rising run's limit is the frequency at the first wrong period, in either order} -body {
    set first [::lutrim::counter::highest {{1e-9 5 5.0 1} {2e-9 4 5.0 0} {3e-9 5 6.0 0}} 4e9 1e18]
    set second [::lutrim::counter::highest {{1e-9 5 5.0 0} {2e-9 4 4.0 1} {3e-9 5 5.0 1}} 4e9 1e18]
    list [format %.3g [lindex $first 0]] [lindex $first 1] [format %.3g [lindex $second 0]] [lindex $second 1]
} -result {6e+09 1 5e+09 1}

test counter-highest-none {a run with no wrong period gives its last start, marked as not reached} -body {
    set limit [::lutrim::counter::highest {{1e-9 5 5.0 1} {2e-9 4 4.0 1}} 4e9 1e18]
    list [format %.3g [lindex $limit 0]] [lindex $limit 1]
} -result {6e+09 0}

test counter-highest-empty {a run with no judged period has failed at its starting frequency} -body {
    ::lutrim::counter::highest {} 4e9 1e18 2e-9
} -result {4e9 1}

# supply current

test counter-ripple {peak-to-peak over mean, by hand: 1 to 3 mA, mean 2 mA between 0.9 and 1.5 ns} -body {
    set rows [::lutrim::counter::read_wave [file join $cases wave.txt]]
    lassign [::lutrim::counter::ripple $rows 0.9e-9 1.5e-9] percent mean
    list [format %.1f $percent] [format %.4f [expr {1e3 * $mean}]]
} -result {100.0 2.0000}

test counter-ripple-empty {a window with no sample fails} -body {
    set rows [::lutrim::counter::read_wave [file join $cases wave.txt]]
    lindex [fails {::lutrim::counter::ripple $rows 5e-9 6e-9}] 1
} -match glob -result {no supply current between *}

test counter-ripple-sign {a supply that delivers no current fails} -body {
    set rows [lmap row [::lutrim::counter::read_wave [file join $cases wave.txt]] {lreplace $row 7 7 0}]
    fails {::lutrim::counter::ripple $rows 0 3e-9}
} -result {1 {the counter draws no mean supply current}}

# lutrim's supply current against ngspice's own, on the case's 1 to 3 mA between 0.9 and 1.5 ns

proc supply {mean spread} {
    set rows [::lutrim::counter::read_wave [file join $::cases wave.txt]]
    set log "Circuit: * x\nsupply_mean         =  $mean from=  9.0e-10 to=  1.5e-09\nsupply_pp           =  $spread from=  9.0e-10 to=  1.5e-09\n"
    lindex [::lutrim::counter::supply_check $rows $log 0.9e-9 1.5e-9] 0
}

test counter-supply-agrees {means and spreads within 1 % agree, and 1.1 % off in either does not} -body {
    list [supply -2.0e-3 2.0e-3] [supply -2.018e-3 1.982e-3] [supply -2.022e-3 2.0e-3] [supply -2.0e-3 1.978e-3]
} -result {1 1 0 0}

test counter-supply-sign {a mean of the wrong sign does not agree} -body {
    supply 2.0e-3 2.0e-3
} -result 0

test counter-supply-missing {a log without ngspice's spread fails} -body {
    set rows [::lutrim::counter::read_wave [file join $::cases wave.txt]]
    fails {::lutrim::counter::supply_check $rows "supply_mean = -2e-3\n" 0.9e-9 1.5e-9}
} -result {1 {the ngspice log has no single number supply_pp}}

# ngspice logs

test counter-log-error {an error line in a log fails} -body {
    lindex [fails {::lutrim::counter::check_log "Circuit: * x\nError: no such vector\n"}] 1
} -match glob -result {ngspice log line 2: Error: no such vector}

test counter-log-no-circuit {a log in which ngspice read no circuit fails} -body {
    fails {::lutrim::counter::check_log "Note: nothing\n"}
} -result {1 {ngspice read no circuit}}

test counter-bench-corner {a corner with no design frequency fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} {SIGNOFF_DIR /tmp SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_CORNER fh
            SIGNOFF_PROCESS ff SIGNOFF_VDD 1.32 SIGNOFF_TEMP 125} {
        set ::env($name) $value
    }
    set result [fails {::lutrim::counter::bench}]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    set result
} -result {1 {no design frequency of the counter at corner fh}}

# the second simulation of the function

test counter-logic-rises {rises read as times in seconds with the code on the port} -body {
    ::lutrim::counter::logic_rises "rise 10 5\nrise 15 5\n"
} -result {{1e-8 5} {1.5e-8 5}}

test counter-logic-garbled {a line that is not a rise fails} -body {
    lindex [fails {::lutrim::counter::logic_rises "rise 10 5\nrise 15 x\n"}] 1
} -result {logic run line 2 is not a rise: rise 15 x}

test counter-logic-short {a run with fewer than two rises fails} -body {
    fails {::lutrim::counter::logic_rises "rise 10 5\n"}
} -result {1 {the logic run printed no whole period}}

test counter-logic-no-flop {a netlist without tspc_dff_1 fails} -body {
    fails {::lutrim::counter::testbench "module tspc_counter; endmodule\n"}
} -result {1 {the routed counter holds no tspc_dff_1}}

test counter-logic-routed {the saved routed netlist divides by every N in Icarus} -body {
    set ::lutrim::counter::routed {tests fixtures counter tspc_counter.v}
    fails {::lutrim::counter::logic}
} -output {*wrong N: none*} -match glob -result {0 {}}

test counter-logic-no-swallow {a netlist whose swallow gate ignores N[0] fails at every odd N} -body {
    set text [sandbox::read [file join $::sandbox::root tests fixtures counter tspc_counter.v]]
    set count [regsub {\.B\(N\[0\]\)} $text {.B(1'b0)} text]
    scratch_file broken.v $text
    set ::lutrim::counter::routed [list build tests counter.[pid] broken.v]
    list $count [lindex [fails {::lutrim::counter::logic}] 1]
} -output {*} -match glob -result {1 {the routed counter's netlist divides wrongly by N = 5, 7, 9, *, 33}}

# lutrim's own judgement of the bench's figures

proc bench_log {name wrong clock {extra ""}} {
    scratch_file $name "Circuit: * run at tt, 1.2 v, 25 c: tspc_counter\nwrong = $wrong\ndesign_clock_mhz = 2500.0\nclock_max_mhz = $clock\nsupply_ripple_pct = 196.0\n$extra"
}

test counter-judge-pass {no wrong N and a highest clock equal to the design clock pass} -body {
    lindex [::lutrim::counter::judge [dict create tt [bench_log a.log 0 2500.0]] {}] 0
} -result 0

test counter-judge-limits {one wrong N, or a clock 0.1 MHz short, fails} -body {
    list [lindex [::lutrim::counter::judge [dict create tt [bench_log b.log 1 2600.0]] {}] 0] \
        [lindex [::lutrim::counter::judge [dict create tt [bench_log c.log 0 2499.9]] {}] 0]
} -result {1 1}

test counter-judge-open {a miss that signoff/pending lists is open} -body {
    lassign [::lutrim::counter::judge [dict create tt [bench_log d.log 3 2400.0]] {divides_tt clock_tt}] failed lines
    list $failed [lmap line $lines {lindex $line 0}]
} -result {0 {OPEN OPEN ripple_tt}}

test counter-judge-stale {a listed item that passes fails, and so does an item the bench lacks} -body {
    lassign [::lutrim::counter::judge [dict create tt [bench_log e.log 0 2600.0]] {clock_tt divides_ff}] failed lines
    list $failed [lmap line $lines {lindex $line 0}]
} -result {2 {PASS FAIL ripple_tt FAIL}}

test counter-judge-missing {a log without the highest clock fails} -body {
    set path [scratch_file f.log "wrong = 0\ndesign_clock_mhz = 2500\nsupply_ripple_pct = 1\n"]
    lindex [fails {::lutrim::counter::figures $path}] 1
} -match glob -result {*f.log: no figure clock_max_mhz}

test counter-judge-twice {a figure printed twice fails} -body {
    lindex [fails {::lutrim::counter::figures [bench_log g.log 0 2500.0 "wrong = 0\n"]}] 1
} -match glob -result {*g.log: wrong printed twice}

test counter-judge-garbled {a figure that is not a number fails} -body {
    lindex [fails {::lutrim::counter::figures [bench_log h.log 0 25O0.0]}] 1
} -match glob -result {*h.log line 4: clock_max_mhz is not a number: 25O0.0}

test counter-judge-no-log {a missing log fails} -body {
    lindex [fails {::lutrim::counter::figures [file join $::scratch none.log]}] 1
} -match glob -result {no counter bench log *none.log}

test counter-open-items {pending rows under lutrim:counter are read, others are not} -body {
    ::lutrim::counter::open_items "lutrim:counter:clock_tt   reason\ntspc:spec:x  y\n# lutrim:counter:divides_ss  z\n"
} -result clock_tt

file delete -force $scratch
cleanupTests
