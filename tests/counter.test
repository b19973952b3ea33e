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

# a segment list and its timeline, for judging periods by hand
proc schedule {args} {
    set segments {}
    foreach {frequency value periods kind} $args {
        lappend segments [::lutrim::counter::segment $frequency $value $periods $kind]
    }
    return $segments
}

# the range of N

test counter-divisor {codes 0 and 1 divide by 32 and 33, codes 2 and 3 lie outside the range} -body {
    lmap code {0 1 2 3 4 31} {::lutrim::counter::divisor $code}
} -result {32 33 0 0 4 31}

test counter-range-values {the full-range sessions cover 33 down to 4 once, each from its top down} -body {
    set ranges [::lutrim::counter::range_values]
    set values [concat {*}$ranges]
    list [llength $ranges] [lindex $values 0] [lindex $values end] [llength $values] \
        [llength [lsort -unique $values]] [expr {$values eq [lsort -integer -decreasing $values]}]
} -result {6 33 4 30 30 1}

# schedules

test counter-hold {by hand: N stands one old period, two of its own and four more} -body {
    list [::lutrim::counter::hold 5 4] [::lutrim::counter::hold 4 33] [::lutrim::counter::hold 33 4]
} -result {17 74 45}

test counter-powerup-schedule {settle at 4, then 5, 4, 5, 4 and the worst N with 33 spare periods, all at the design frequency} -body {
    set segments [::lutrim::counter::powerup_schedule 5e9 {9 27}]
    lmap segment $segments {
        list [dict get $segment kind] [dict get $segment value] [dict get $segment periods] [dict get $segment frequency]
    }
} -result {{settle 4 60 5e9} {powerup 5 18 5e9} {powerup 4 17 5e9} {powerup 5 18 5e9} {powerup 4 17 5e9} {worst 9 59 5e9} {worst 27 100 5e9}}

test counter-search-schedule {five steps from 0.9 to 1.3 of the design frequency, N = 5 and 4 in each} -body {
    set segments [::lutrim::counter::search_schedule 4e9]
    set steps {}
    foreach segment [lrange $segments 1 end] {
        lappend steps [dict get $segment kind]:[format %.3g [expr {[dict get $segment frequency] / 1e9}]]:[dict get $segment value]
    }
    list [dict get [lindex $segments 0] kind] [format %.3g [dict get [lindex $segments 0] frequency]] [llength $steps] \
        [lindex $steps 0] [lindex $steps 1] [lindex $steps end]
} -result {settle 3.6e+09 10 step0:3.6:5 step0:3.6:4 step4:5.2:4}

test counter-timeline {by hand: 3 periods at 1 GHz, then 2 at 2 GHz, each change at an input edge} -body {
    lassign [::lutrim::counter::timeline [schedule 1e9 5 3 settle 2e9 4 2 range]] rises starts end
    list [lmap rise $rises {format %.2f [expr {1e9 * $rise}]}] [lmap start $starts {format %.2f [expr {1e9 * $start}]}] \
        [format %.2f [expr {1e9 * $end}]]
} -result {{0.00 1.00 2.00 3.00 3.50} {0.00 3.00} 4.00}

test counter-timeline-garbled {a segment without frequency or periods fails} -body {
    list [fails {::lutrim::counter::timeline [schedule 0 5 3 settle]}] \
        [fails {::lutrim::counter::timeline [schedule 1e9 5 0 settle]}]
} -result {{1 {a counter segment needs a frequency and at least one period}} {1 {a counter segment needs a frequency and at least one period}}}

test counter-events {the input clock falls half way to the next rise, and the N port steps at each segment} -body {
    set segments [schedule 1e9 33 2 settle 2e9 4 1 range]
    lassign [::lutrim::counter::timeline $segments] rises starts end
    list [lrange [split [::lutrim::counter::clock_events $rises $end] \n] 1 end-1] \
        [lrange [split [::lutrim::counter::division_events $segments $starts] \n] 1 end-1]
} -result {{{0.000000n 1s} {0.500000n 0s} {1.000000n 1s} {1.500000n 0s} {2.000000n 1s} {2.250000n 0s}} {{0.000000n 1s 0s 0s 0s 0s} {2.000000n 0s 0s 1s 0s 0s}}}

test counter-position {by hand: half way through the fourth period, and across the step of frequency} -body {
    lassign [::lutrim::counter::timeline [schedule 1e9 5 3 settle 2e9 4 2 range]] rises starts end
    list [format %.3f [::lutrim::counter::position $rises $end 3.25e-9]] [::lutrim::counter::position $rises $end 2.5e-9] \
        [fails {::lutrim::counter::position $rises $end 4.0e-9}] [fails {::lutrim::counter::position $rises $end -1e-12}]
} -match glob -result {3.500 2.5 {1 {time 4e-09 s lies outside the input clock}} {1 {time -1e-12 s lies outside the input clock}}}

# judging periods: 1 GHz input, a settle of 10 periods at N = 4, then N = 5 for 30 periods

proc judge {rises {second 5}} {
    set segments [schedule 1e9 4 10 settle 1e9 5 15 powerup 1e9 $second 15 powerup]
    set timeline [::lutrim::counter::timeline $segments]
    return [lmap period [::lutrim::counter::judge_periods [lmap rise $rises {expr {1e-9 * $rise}}] $segments $timeline] {
        lassign $period start index value counted ok
        list [format %.1f [expr {1e9 * $start}]] $index $value [format %.2f $counted] $ok
    }]
}

test counter-right {periods of exactly N input periods are right; the first after a change is not judged} -body {
    judge {6.5 10.5 15.5 20.5 25.5}
} -result {{15.5 1 5 5.00 1} {20.5 1 5 5.00 1}}

test counter-wrong-n {a period one input period short is wrong} -body {
    judge {10.5 15.5 19.5 24.5}
} -result {{15.5 1 5 4.00 0} {19.5 1 5 5.00 1}}

test counter-tolerance {a period 0.24 input periods off passes and one 0.26 off fails, either way} -body {
    list [judge {10.5 15.5 20.74}] [judge {10.5 15.5 20.26}] [judge {10.5 15.5 20.76}] [judge {10.5 15.5 20.24}]
} -result {{{15.5 1 5 5.24 1}} {{15.5 1 5 4.76 1}} {{15.5 1 5 5.26 0}} {{15.5 1 5 4.74 0}}}

test counter-settle-not-judged {periods that start in the settle segment are not judged} -body {
    judge {1.5 5.5 9.5}
} -result {}

test counter-changed-within {a period during which N changes is not judged} -body {
    judge {10.5 15.5 20.5 25.5 30.5} 4
} -result {{15.5 1 5 5.00 1}}

test counter-verdicts {a segment is wrong if any period of it is, in either order, and unseen with none} -body {
    set segments [schedule 1e9 4 10 settle 1e9 5 15 powerup 1e9 4 15 powerup]
    list [::lutrim::counter::verdicts $segments {{1 1 5 5 1} {2 1 5 4 0}}] \
        [::lutrim::counter::verdicts $segments {{2 1 5 4 0} {1 1 5 5 1}}] \
        [::lutrim::counter::missed $segments [::lutrim::counter::verdicts $segments {{1 1 5 5 1}}] powerup]
} -result {{unseen wrong unseen} {unseen wrong unseen} 4}

# the highest clock of the search

proc steps {states} {
    set segments [schedule 1e9 4 10 settle 1e9 5 18 step0 1e9 4 17 step0 2e9 5 18 step1 2e9 4 17 step1 3e9 5 18 step2 3e9 4 17 step2]
    ::lutrim::counter::highest $segments [concat unseen $states]
}

test counter-highest {the limit is the step below the first failing one, whichever step fails first} -body {
    list [steps {right right right wrong right right}] [steps {right right right right wrong right}] \
        [steps {right right right right right unseen}]
} -result {{1e9 1} {2e9 1} {2e9 1}}

test counter-highest-none {a search with no failing step gives its last step, marked as not reached} -body {
    steps {right right right right right right}
} -result {3e9 0}

test counter-highest-lowest {a search whose lowest step fails has found no limit} -body {
    fails {steps {right wrong right right right right}}
} -result {1 {the lowest step of the search (1 GHz) already fails, so the highest clock lies below it}}

# the worst N of the full-range report

test counter-worst-wrong {the wrong and unseen N, lowest first and at most two} -body {
    ::lutrim::counter::worst [sandbox::read [file join $cases range.csv]] tt
} -result {5 9}

test counter-worst-order {the same N whatever the order of the report's rows} -body {
    set lines [split [string trim [sandbox::read [file join $cases range.csv]]] \n]
    ::lutrim::counter::worst [join [lreverse $lines] \n] tt
} -result {5 9}

test counter-worst-stray {with no wrong N, the one that strayed furthest, in either order} -body {
    set text [sandbox::read [file join $cases range.csv]]
    set swapped [string map {ss,27,1,0.031 ss,27,1,0.010 ss,33,2,0.012 ss,33,2,0.032} $text]
    list [::lutrim::counter::worst $text ss] [::lutrim::counter::worst $swapped ss]
} -result {27 33}

test counter-worst-garbled {a garbled line, a short line and a missing corner fail} -body {
    list [lindex [fails {::lutrim::counter::worst "tt,4,two,0.1,right\n" tt}] 1] \
        [lindex [fails {::lutrim::counter::worst "tt,4,2,0.1\n" tt}] 1] \
        [lindex [fails {::lutrim::counter::worst "tt,4,2,0.1,maybe\n" tt}] 1] \
        [lindex [fails {::lutrim::counter::worst [sandbox::read [file join $cases range.csv]] fh}] 1]
} -result {{full-range report line 1 is garbled: tt,4,two,0.1,right} {full-range report line 1 has 4 fields, not 5} {full-range report line 1 is garbled: tt,4,2,0.1,maybe} {the full-range report has no row at fh}}

# the waveform

test counter-wave {a waveform reads into time, FOUT, CLK, the supply current and FOUT2} -body {
    set rows [::lutrim::counter::read_wave [file join $cases wave.txt]]
    list [llength $rows] [llength [lindex $rows 0]]
} -result {9 5}

test counter-wave-missing {a missing waveform fails} -body {
    lindex [fails {::lutrim::counter::read_wave [file join $scratch none.txt]}] 1
} -match glob -result {no counter waveform *none.txt}

test counter-wave-columns {a line with a column missing fails} -body {
    set path [scratch_file short.txt "0 0 0 0 0 0 0\n1 1 1 1 1 1 1 1\n"]
    lindex [fails {::lutrim::counter::read_wave $path}] 1
} -match glob -result {*line 1 has 7 columns, not 8}

test counter-wave-garbled {a word that is not a number fails} -body {
    set path [scratch_file garbled.txt "0 0 0 0 0 0 0 0\n1 1 1 nan? 1 1 1 1\n"]
    lindex [fails {::lutrim::counter::read_wave $path}] 1
} -match glob -result {*line 2 holds 'nan?', not a number}

test counter-wave-not-finite {nan and inf, which Tcl takes as doubles, fail} -body {
    list [lindex [fails {::lutrim::counter::read_wave [scratch_file nan.txt "0 0 0 0 0 0 0 0\n1 1 1 nan 1 1 1 1\n"]}] 1] \
        [lindex [fails {::lutrim::counter::read_wave [scratch_file inf.txt "0 0 0 0 0 0 0 0\n1 inf 1 1 1 1 1 1\n"]}] 1]
} -match glob -result {{*line 2 holds 'nan', not a number} {*line 2 holds 'inf', not a number}}

test counter-wave-empty {an empty waveform fails} -body {
    set path [scratch_file empty.txt "\n"]
    lindex [fails {::lutrim::counter::read_wave $path}] 1
} -match glob -result {*holds no waveform}

test counter-rises {rising FOUT crossings at half the supply, by hand} -body {
    set rows [::lutrim::counter::read_wave [file join $cases wave.txt]]
    lmap rise [::lutrim::counter::rises $rows 1 0.6] {format %.3f [expr {1e9 * $rise}]}
} -result {1.000 2.000 3.000}

# FOUT2 against FOUT: the case's FOUT rises at 1, 2 and 3 ns and FOUT2 crosses with each

test counter-halving {FOUT2 changing once in each of the two whole FOUT periods is right} -body {
    set rows [::lutrim::counter::read_wave [file join $cases wave.txt]]
    ::lutrim::counter::halving_wave $rows 0 3.1e-9 1.2
} -result {0 2}

test counter-halving-twice-none {FOUT2 changing twice in one FOUT period, or never in another, is wrong} -body {
    set rows [::lutrim::counter::read_wave [file join $cases wave.txt]]
    set twice [lmap row $rows {expr {abs([lindex $row 0] - 1.5e-9) < 1e-12 ? [lreplace $row 4 4 0] : $row}}]
    set none [lmap row $rows {expr {[lindex $row 0] > 1.05e-9 ? [lreplace $row 4 4 1.2] : $row}}]
    list [::lutrim::counter::halving_wave $twice 0 3.1e-9 1.2] [::lutrim::counter::halving_wave $none 0 3.1e-9 1.2]
} -result {{1 2} {1 2}}

test counter-halving-window {a window without a whole FOUT period fails} -body {
    set rows [::lutrim::counter::read_wave [file join $cases wave.txt]]
    lindex [fails {::lutrim::counter::halving_wave $rows 1.5e-9 2.5e-9 1.2}] 1
} -match glob -result {no whole FOUT period between *}

test counter-halving-logic {in an Icarus log FOUT2 must change once between FOUT rises after the release} -body {
    set right "rise 10 5\nhalf 10\nrise 20 5\nhalf 20\nrise 30 5\nhalf 30\nrise 40 5\n"
    set early "rise 10 5\nhalf 10\nhalf 10\nrise 20 5\nhalf 20\nrise 30 5\nhalf 30\nrise 40 5\n"
    set twice "rise 10 5\nhalf 10\nrise 20 5\nhalf 20\nhalf 25\nrise 30 5\nhalf 30\nrise 40 5\n"
    set none "rise 10 5\nhalf 10\nrise 20 5\nrise 30 5\nhalf 30\nrise 40 5\n"
    list [::lutrim::counter::halving $right 15] [::lutrim::counter::halving $early 15] \
        [::lutrim::counter::halving $twice 15] [::lutrim::counter::halving $none 15] \
        [lindex [fails {::lutrim::counter::halving "rise 10 5\nhalf 10\n" 15}] 1] \
        [lindex [fails {::lutrim::counter::halving "rise 20 5\nhalf x\nrise 30 5\n" 15}] 1]
} -result {{0 2} {0 2} {1 2} {1 2} {the logic run has no whole FOUT period after the release to judge FOUT2 in} {logic run line 2 is neither a rise nor a FOUT2 change: half x}}

# the prescaler model's edges

test counter-edges {CLK edges 22 ps after their input edges pass, and the count is of edges after the ramp} -body {
    lassign [::lutrim::counter::edge_delays {0.5e-9 1.022e-9 2.022e-9 3.022e-9} {0 1e-9 2e-9 3e-9} 1e-9] least greatest count
    list [format %.1f [expr {1e12 * $least}]] [format %.1f [expr {1e12 * $greatest}]] $count
} -result {22.0 22.0 3}

test counter-edges-spread {edges 0.9 ps apart pass, 1.1 ps apart fail, in either order} -body {
    list [lindex [::lutrim::counter::edge_delays {1.022e-9 2.0229e-9} {0 1e-9 2e-9} 1e-9] 2] \
        [lindex [fails {::lutrim::counter::edge_delays {1.022e-9 2.0231e-9} {0 1e-9 2e-9} 1e-9}] 1] \
        [lindex [fails {::lutrim::counter::edge_delays {1.0231e-9 2.022e-9} {0 1e-9 2e-9} 1e-9}] 1]
} -result {2 {CLK edges lie 22.00 to 23.10 ps after their input edges, more than 1 ps apart} {CLK edges lie 22.00 to 23.10 ps after their input edges, more than 1 ps apart}}

test counter-edges-missing {no CLK edge after the ramp, or one before the first input edge, fails} -body {
    list [fails {::lutrim::counter::edge_delays {0.5e-9} {0 1e-9} 1e-9}] \
        [lindex [fails {::lutrim::counter::edge_delays {1e-9 2e-9} {1.5e-9 2.5e-9} 0}] 1]
} -result {{1 {the counter bench saw no CLK edges after 1e-09 s}} {a CLK edge at 1e-09 s comes before the first input edge}}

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
    set rows [lmap row [::lutrim::counter::read_wave [file join $cases wave.txt]] {lreplace $row 3 3 0}]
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

# the instance of signoff's netlist

test counter-instance {the deck's nodes follow the netlist's port order} -body {
    ::lutrim::counter::instance [file join $cases block.spice]
} -result {xcounter clk fout fout2 mc n0 n1 n2 n3 n4 0 vdd tspc_counter}

test counter-instance-ports {a port the bench does not drive, a missing port and no subcircuit fail} -body {
    set text [sandbox::read [file join $cases block.spice]]
    list [lindex [fails {::lutrim::counter::instance [scratch_file extra.spice [string map {" VDD\n" " VDD RESET\n"} $text]]}] 1] \
        [lindex [fails {::lutrim::counter::instance [scratch_file short.spice [string map {" MC " " "} $text]]}] 1] \
        [lindex [fails {::lutrim::counter::instance [scratch_file other.spice [string map {tspc_counter flat} $text]]}] 1]
} -match glob -result {{the counter has a port RESET that the bench does not drive} {the counter has no port MC} {*holds no subcircuit tspc_counter}}

# the Icarus runs' judgement, at one input frequency

test counter-logic-tolerance {a period 0.24 input periods off passes and one 0.26 off fails, either way} -body {
    set found {}
    set time 0.0
    foreach count {5 5 5.24 5 4.76 5 5.26 5 4.74} {
        lappend found [list $time 5]
        set time [expr {$time + $count * 1e-9}]
    }
    lappend found [list $time 5]
    lmap period [::lutrim::counter::periods $found 1e9 0] {lindex $period 3}
} -result {1 1 1 1 1 0 1 0}

test counter-logic-wrong {N never seen and N divided wrongly once are both listed} -body {
    ::lutrim::counter::wrong {{0 4 4 1} {1 5 5 1} {2 5 6 0} {3 7 7 1}} 4 7
} -result {5 6}

# ngspice logs and the bench's settings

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

file delete -force $scratch
cleanupTests
