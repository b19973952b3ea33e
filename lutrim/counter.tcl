namespace eval ::lutrim::counter {
    # design input frequency of the demonstrator at each corner, Hz
    variable design {tt 5e9 ss 3e9}
    # every N of the range; codes 0 and 1 of the N port divide by 32 and 33
    variable lowest 4
    variable highest 33
    # VDD rises from 0 over this time while the input clock already runs at full rate
    variable ramp_ns 1.0
    # input periods after the start before the first N is judged, so the ring has filled
    variable settle 60
    # a period may lie this far from a whole number of input periods, because FOUT's delay varies
    variable tolerance 0.25
    # the highest clock: input frequency steps as shares of the design frequency, each with
    # N = 5 and 4, which reload every second clock; the first step below the design frequency
    # keeps a limit near it from failing the lowest step, and 1.0 and 1.2 are the rows' clocks
    variable steps {0.9 1.0 1.1 1.2 1.3}
    variable step_values {5 4}
    # the power-up run judges these N before it takes the worst N of the full-range run
    variable powerup_values {5 4 5 4}
    # the full-range run writes this report, which names the worst N at each corner
    variable report {runs tspc_counter_range.csv}
    variable worst_count 2
    variable range_sessions 6
    # largest time step, ps
    variable step_ps 40
    # CLK edges may lie this far from their input edge's own delay, ps
    variable edge_spread_ps 1.0

    variable failure {(?i)^\s*error|simulation interrupted|no simulations run|timestep too small|undefined|fatal}
}

::lutrim::register counter "counter bench | counter range | counter logic | counter paths | counter sdf | counter timing" \
    "run the counter bench as a signoff command bench, run every N on the tspc run's netlist, simulate the routed netlist in Icarus, compare its slowest path with OpenSTA, derate its SDF, or run it with that SDF"

# N from a code of the N port, or 0 where the code lies outside the range
proc ::lutrim::counter::divisor {code} {
    variable lowest
    variable highest
    set value [expr {$code < 2 ? $code + 32 : $code}]
    if {$value < $lowest || $value > $highest} {
        return 0
    }
    return $value
}

proc ::lutrim::counter::code {value} {
    return [expr {$value % 32}]
}

# Stimulus schedule. A segment holds one input frequency and one N for a count of input
# periods, and starts at an input rising edge; kind names what the segment is judged for.

proc ::lutrim::counter::segment {frequency value periods kind} {
    return [dict create frequency $frequency value $value periods $periods kind $kind]
}

# input periods that N must stand so that at least one whole period is judged after a change
# from the value before: one period of the old N to reload, one to stand, one to judge, and
# spare periods for an irregular one
proc ::lutrim::counter::hold {before value {spare 0}} {
    return [expr {$before + $spare + 2 * $value + 4}]
}

proc ::lutrim::counter::sequence {frequency values first kind {spare 0}} {
    set segments {}
    set before $first
    foreach value $values {
        lappend segments [segment $frequency $value [hold $before $value $spare] $kind]
        set before $value
    }
    return $segments
}

# A change of N at an input edge that does not follow a reload can leave one irregular
# period, up to a whole pass of the ring, before the new N is loaded. The full-range run and
# the worst N leave room for it; N = 5 and 4 differ only in N[0].
proc ::lutrim::counter::spare {} {
    variable highest
    return $highest
}

# power-up at the design frequency with N at 4 and 5, then the worst N of the full-range run
proc ::lutrim::counter::powerup_schedule {frequency worst} {
    variable settle
    variable powerup_values
    set segments [list [segment $frequency [lindex $powerup_values end] $settle settle]]
    lappend segments {*}[sequence $frequency $powerup_values [lindex $powerup_values end] powerup]
    lappend segments {*}[sequence $frequency $worst [lindex $powerup_values end] worst [spare]]
    return $segments
}

# rising input frequency in steps, N at 5 and 4 in each
proc ::lutrim::counter::search_schedule {frequency} {
    variable settle
    variable steps
    variable step_values
    set first [expr {[lindex $steps 0] * $frequency}]
    set segments [list [segment $first [lindex $step_values end] $settle settle]]
    set index 0
    foreach share $steps {
        lappend segments {*}[sequence [expr {$share * $frequency}] $step_values [lindex $step_values end] step$index]
        incr index
    }
    return $segments
}

# every N from the top down at one frequency, for the full-range run
proc ::lutrim::counter::range_schedule {frequency values} {
    variable settle
    set segments [list [segment $frequency [lindex $values 0] $settle settle]]
    lappend segments {*}[sequence $frequency $values [lindex $values 0] range [spare]]
    return $segments
}

# the input rising edges and the start and end of every segment, in seconds
proc ::lutrim::counter::timeline {segments} {
    set rises {}
    set starts {}
    set time 0.0
    set count 0
    foreach segment $segments {
        set frequency [dict get $segment frequency]
        set periods [dict get $segment periods]
        if {!($frequency > 0) || $periods < 1} {
            ::lutrim::fail "a counter segment needs a frequency and at least one period"
        }
        lappend starts $time
        for {set index 0} {$index < $periods} {incr index} {
            # from a count of periods, so that long runs gather no rounding
            lappend rises $time
            incr count
            set time [expr {[lindex $starts end] + ($index + 1) / double($frequency)}]
        }
    }
    return [list $rises $starts $time]
}

proc ::lutrim::counter::nanoseconds {seconds} {
    return [format %.6fn [expr {1e9 * $seconds}]]
}

# d_source events of the input clock: high at each rise, low half a period later
proc ::lutrim::counter::clock_events {rises end} {
    set lines [list "* input clock of the counter bench, written by lutrim counter"]
    foreach rise $rises next [concat [lrange $rises 1 end] [list $end]] {
        lappend lines "[nanoseconds $rise] 1s" "[nanoseconds [expr {($rise + $next) / 2.0}]] 0s"
    }
    return [join $lines \n]\n
}

# d_source events of the N port, bit 0 first, at the start of every segment
proc ::lutrim::counter::division_events {segments starts} {
    set lines [list "* N port of the counter bench, written by lutrim counter"]
    foreach segment $segments start $starts {
        set code [code [dict get $segment value]]
        set bits {}
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend bits [expr {($code >> $bit) & 1}]s
        }
        lappend lines "[nanoseconds $start] [join $bits]"
    }
    return [join $lines \n]\n
}

# index of the segment that holds a time
proc ::lutrim::counter::segment_at {starts time} {
    set found -1
    foreach start $starts {
        if {$start > $time} {
            break
        }
        incr found
    }
    return $found
}

# a time in input periods from the first edge, with the fraction across the period that holds it
proc ::lutrim::counter::position {rises end time} {
    set low 0
    set high [llength $rises]
    if {$time < [lindex $rises 0] || $time >= $end} {
        ::lutrim::fail "time [format %.6g $time] s lies outside the input clock"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rises $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [lindex $rises $low]
    set next [expr {$low + 1 < [llength $rises] ? [lindex $rises [expr {$low + 1}]] : $end}]
    return [expr {$low + ($time - $start) / ($next - $start)}]
}

# Every whole output period after the settle segment whose N stood through the period before
# and through the period itself, judged against that N, because a change of N[0] shortly
# after a reload still moves MC. A record is start, segment index, N, counted input
# periods, right.
proc ::lutrim::counter::judge_periods {found segments timeline} {
    variable tolerance
    lassign $timeline rises starts end
    set first [lindex $starts 1]
    set out {}
    set before ""
    foreach start [lrange $found 0 end-1] next [lrange $found 1 end] {
        set index [segment_at $starts $start]
        set value [dict get [lindex $segments $index] value]
        set held [expr {$before ne "" && $value == $before}]
        set before $value
        if {$first eq "" || $start < $first || !$held || $next >= $end} {
            continue
        }
        if {[dict get [lindex $segments [segment_at $starts $next]] value] != $value} {
            continue
        }
        set counted [expr {[position $rises $end $next] - [position $rises $end $start]}]
        set ok [expr {round($counted) == $value && abs($counted - $value) <= $tolerance}]
        lappend out [list $start $index $value $counted $ok]
    }
    return $out
}

# each segment's verdict: right, wrong, or unseen where no period of it was judged
proc ::lutrim::counter::verdicts {segments periods} {
    set states [lrepeat [llength $segments] unseen]
    foreach period $periods {
        lassign $period start index value counted ok
        if {!$ok} {
            lset states $index wrong
        } elseif {[lindex $states $index] eq "unseen"} {
            lset states $index right
        }
    }
    return $states
}

# the N of the segments of one kind that were not divided right
proc ::lutrim::counter::missed {segments states kind} {
    set out {}
    foreach segment $segments state $states {
        if {[dict get $segment kind] eq $kind && $state ne "right"} {
            set value [dict get $segment value]
            if {$value ni $out} {
                lappend out $value
            }
        }
    }
    return $out
}

# the highest step frequency below the first step with a segment not divided right, and
# whether a step failed at all; a search whose lowest step fails has found no limit
proc ::lutrim::counter::highest {segments states} {
    set steps [dict create]
    foreach segment $segments state $states {
        set kind [dict get $segment kind]
        if {![regexp {^step([0-9]+)$} $kind -> index]} {
            continue
        }
        set ok [expr {$state eq "right"}]
        if {[dict exists $steps $index]} {
            set ok [expr {$ok && [lindex [dict get $steps $index] 1]}]
        }
        dict set steps $index [list [dict get $segment frequency] $ok]
    }
    if {[dict size $steps] == 0} {
        ::lutrim::fail "the search schedule holds no step"
    }
    set last ""
    foreach index [lsort -integer [dict keys $steps]] {
        lassign [dict get $steps $index] frequency ok
        if {!$ok} {
            if {$last eq ""} {
                ::lutrim::fail [format "the lowest step of the search (%.4g GHz) already fails, so the highest clock lies below it" [expr {$frequency / 1e9}]]
            }
            return [list $last 1]
        }
        set last $frequency
    }
    return [list $last 0]
}

# The Icarus runs of lutrim/gate.tcl judge their periods at one input frequency
namespace eval ::lutrim::counter {
    # input periods of the Icarus runs before the first judged period
    variable warmup 50
}

# input periods between two times of a clock at the fixed frequency f0
proc ::lutrim::counter::cycles {from to f0} {
    return [expr {$f0 * ($to - $from)}]
}

# every whole output period that starts after the release and whose N stood through the
# period before, judged against that N; the bench holds each N for two periods, because
# the first can load a value that is still settling through the decode of the static N port
proc ::lutrim::counter::periods {found f0 release} {
    variable tolerance
    set out {}
    set before ""
    foreach first [lrange $found 0 end-1] second [lrange $found 1 end] {
        lassign $first start code
        set end [lindex $second 0]
        set held [expr {$code eq $before}]
        set before $code
        if {$start < $release || !$held} {
            continue
        }
        set counted [cycles $start $end $f0]
        set whole [expr {round($counted)}]
        set wanted [divisor $code]
        set ok [expr {$wanted > 0 && $whole == $wanted && abs($counted - $whole) <= $tolerance}]
        lappend out [list $start $wanted $counted $ok]
    }
    return $out
}

# N values of the range that no period confirmed, or that a period got wrong
proc ::lutrim::counter::wrong {periods low high} {
    set seen [dict create]
    foreach period $periods {
        lassign $period start wanted counted ok
        if {$wanted == 0} {
            continue
        }
        if {!$ok} {
            dict set seen $wanted 0
        } elseif {![dict exists $seen $wanted]} {
            dict set seen $wanted 1
        }
    }
    set out {}
    for {set value $low} {$value <= $high} {incr value} {
        if {![dict exists $seen $value] || ![dict get $seen $value]} {
            lappend out $value
        }
    }
    return $out
}

# rows of time, FOUT, CLK, the supply current and FOUT2 from wrdata
proc ::lutrim::counter::read_wave {path} {
    lassign [::lutrim::timing::read_data $path 4 "counter waveform"] times columns
    lassign $columns fout clock supply half
    return [lmap time $times out $fout in $clock current $supply halved $half {list $time $out $in $current $halved}]
}

# FOUT2 against FOUT between two times: of the FOUT periods that start and end there, the
# number in which FOUT2 does not cross half of VDD exactly once, and how many were judged
proc ::lutrim::counter::halving_wave {rows from to vdd} {
    set level [expr {$vdd / 2.0}]
    set times [lmap row $rows {lindex $row 0}]
    set halves [lmap row $rows {lindex $row 4}]
    set changes [lsort -real [concat [::lutrim::timing::crossings $times $halves $level ^] \
        [::lutrim::timing::crossings $times $halves $level v]]]
    set starts [lmap time [rises $rows 1 $level] {expr {$time >= $from && $time <= $to ? $time : [continue]}}]
    set judged 0
    set wrong 0
    foreach start [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set count 0
        foreach change $changes {
            if {$change >= $start && $change < $next} {
                incr count
            }
        }
        incr judged
        if {$count != 1} {
            incr wrong
        }
    }
    if {$judged == 0} {
        ::lutrim::fail "no whole FOUT period between [nanoseconds $from] and [nanoseconds $to] to judge FOUT2 in"
    }
    return [list $wrong $judged]
}

# rising crossings of a level by one column of the rows
proc ::lutrim::counter::rises {rows column level} {
    return [::lutrim::timing::crossings [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row $column}] $level ^]
}

# The prescaler model must put every CLK edge at the same delay after its input edge; the
# first bench turned edges into events only at analog time points, which moved them by up
# to 50 ps. Returns the least and greatest delay of the CLK rises after a time.
proc ::lutrim::counter::edge_delays {clock rises after} {
    variable edge_spread_ps
    set delays {}
    foreach time $clock {
        if {$time < $after} {
            continue
        }
        set index [expr {[lsearch -real -sorted -bisect $rises $time]}]
        if {$index < 0} {
            ::lutrim::fail "a CLK edge at [format %.6g $time] s comes before the first input edge"
        }
        lappend delays [expr {$time - [lindex $rises $index]}]
    }
    if {[llength $delays] < 2} {
        ::lutrim::fail "the counter bench saw no CLK edges after [format %.6g $after] s"
    }
    set sorted [lsort -real $delays]
    set least [lindex $sorted 0]
    set greatest [lindex $sorted end]
    if {1e12 * ($greatest - $least) > $edge_spread_ps} {
        ::lutrim::fail [format "CLK edges lie %.2f to %.2f ps after their input edges, more than %g ps apart" \
            [expr {1e12 * $least}] [expr {1e12 * $greatest}] $edge_spread_ps]
    }
    return [list $least $greatest [llength $delays]]
}

# peak-to-peak supply current over its mean, between two times
proc ::lutrim::counter::ripple {rows from to} {
    set low {}
    set high {}
    set charge 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set current [expr {-[lindex $row 3]}]
        if {$time < $from || $time > $to} {
            set previous {}
            continue
        }
        if {$low eq "" || $current < $low} {
            set low $current
        }
        if {$high eq "" || $current > $high} {
            set high $current
        }
        if {$previous ne ""} {
            lassign $previous before level
            set charge [expr {$charge + 0.5 * ($current + $level) * ($time - $before)}]
        }
        set previous [list $time $current]
    }
    if {$low eq "" || $to <= $from} {
        ::lutrim::fail "no supply current between [format %.3g $from] and [format %.3g $to] s"
    }
    set mean [expr {$charge / ($to - $from)}]
    if {$mean <= 0} {
        ::lutrim::fail "the counter draws no mean supply current"
    }
    return [list [expr {100.0 * ($high - $low) / $mean}] $mean]
}

# lutrim's mean and peak-to-peak supply current against ngspice's own avg and pp of the same
# current over the same window, within a share
namespace eval ::lutrim::counter {
    variable supply_tolerance 0.01
}

proc ::lutrim::counter::supply_check {rows log from to} {
    variable supply_tolerance
    set measured [dict create]
    foreach name {supply_mean supply_pp} {
        set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $log]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
            ::lutrim::fail "the ngspice log has no single number $name"
        }
        dict set measured $name [lindex $values 1]
    }
    lassign [ripple $rows $from $to] percent mean
    set spread [expr {$percent * $mean / 100.0}]
    # the source delivers the supply current, so ngspice gives it a negative sign
    set other_mean [expr {-[dict get $measured supply_mean]}]
    set other_spread [dict get $measured supply_pp]
    set ok [expr {$other_mean > 0 && $other_spread > 0
        && abs($mean - $other_mean) <= $supply_tolerance * $other_mean
        && abs($spread - $other_spread) <= $supply_tolerance * $other_spread}]
    set line [format "supply current mean %.4g mA against ngspice %.4g mA, peak-to-peak %.4g mA against %.4g mA (within %g %%)%s" \
        [expr {1e3 * $mean}] [expr {1e3 * $other_mean}] [expr {1e3 * $spread}] [expr {1e3 * $other_spread}] \
        [expr {100 * $supply_tolerance}] [expr {$ok ? "" : ", OFF"}]]
    return [list $ok $line]
}

proc ::lutrim::counter::check_log {text} {
    variable failure
    ::lutrim::bench::check_log $text $failure
}

# the instance line, with the deck's nodes in the port order of the netlist's subcircuit
proc ::lutrim::counter::instance {netlist} {
    set text [::lutrim::read_file "counter netlist" $netlist]
    if {![regexp -line -nocase {^\.subckt\s+tspc_counter\s+(.*)$} $text -> ports]} {
        ::lutrim::fail "[::lutrim::relative $netlist] holds no subcircuit tspc_counter"
    }
    set nodes {CLK clk FOUT fout FOUT2 fout2 MC mc N[0] n0 N[1] n1 N[2] n2 N[3] n3 N[4] n4 VDD vdd VSS 0}
    set line xcounter
    foreach port [string trim $ports] {
        if {![dict exists $nodes $port]} {
            ::lutrim::fail "the counter has a port $port that the bench does not drive"
        }
        append line " [dict get $nodes $port]"
        dict unset nodes $port
    }
    if {[dict size $nodes] > 0} {
        ::lutrim::fail "the counter has no port [lindex [dict keys $nodes] 0]"
    }
    return "$line tspc_counter"
}

proc ::lutrim::counter::fill {template values} {
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map $template]
    if {[regexp {@[a-z_0-9]+@} $text left]} {
        ::lutrim::fail "no value for $left in the counter bench"
    }
    return $text
}

# one session's deck and its event files in a folder; the supply current is judged between
# two times
proc ::lutrim::counter::write_session {folder name segments header netlist from to} {
    variable ramp_ns
    variable step_ps
    set template [::lutrim::read_file "counter bench" [::lutrim::path benches tspc_counter.sp]]
    if {![string match "\\**" [lindex [split $template \n] 0]]} {
        ::lutrim::fail "the counter bench has no title line"
    }
    set timeline [timeline $segments]
    lassign $timeline rises starts end
    set clock [file join $folder $name.clock]
    set division [file join $folder $name.division]
    ::lutrim::char::write $clock [clock_events $rises $end]
    ::lutrim::char::write $division [division_events $segments $starts]
    set values [dict create header $header netlist $netlist instance [instance $netlist] \
        clock [file normalize $clock] division [file normalize $division] \
        ramp [format %gn $ramp_ns] step [format %gp $step_ps] stop [nanoseconds $end] \
        from [nanoseconds $from] to [nanoseconds $to] data [file normalize [file join $folder $name.txt]]]
    set deck [file join $folder $name.sp]
    ::lutrim::char::write $deck [fill $template $values]
    return [list $deck [file join $folder $name.log] [file join $folder $name.txt] $timeline]
}

# the window of the segments of one kind
proc ::lutrim::counter::window {segments timeline kind} {
    lassign $timeline rises starts end
    set from ""
    set to ""
    foreach segment $segments start $starts next [concat [lrange $starts 1 end] [list $end]] {
        if {[dict get $segment kind] eq $kind} {
            if {$from eq ""} {
                set from $start
            }
            set to $next
        }
    }
    if {$from eq ""} {
        ::lutrim::fail "the schedule holds no segment of kind $kind"
    }
    return [list $from $to]
}

# reads one finished session: the judged periods and each segment's verdict
proc ::lutrim::counter::read_session {name job segments vdd} {
    variable ramp_ns
    lassign $job deck log data timeline
    check_log [::lutrim::read_file "ngspice log" $log]
    set rows [read_wave $data]
    lassign $timeline rises starts end
    set found [rises $rows 1 [expr {$vdd / 2.0}]]
    lassign [edge_delays [rises $rows 2 [expr {$vdd / 2.0}]] $rises [expr {2e-9 * $ramp_ns}]] least greatest count
    puts [format "%s: %d CLK rises %.2f to %.2f ps after their input edges" $name $count \
        [expr {1e12 * $least}] [expr {1e12 * $greatest}]]
    set periods [judge_periods $found $segments $timeline]
    foreach period $periods {
        lassign $period start index value counted ok
        set segment [lindex $segments $index]
        puts [format "period %s at %.4f ns: %s, %.3f GHz, N %d, %.3f input periods%s" $name [expr {1e9 * $start}] \
            [dict get $segment kind] [expr {[dict get $segment frequency] / 1e9}] $value $counted \
            [expr {$ok ? "" : " (wrong)"}]]
    }
    return [list $rows [verdicts $segments $periods] $periods]
}

# the worst N at a corner from the full-range report: the wrong ones, lowest first, or where
# none was wrong the one whose periods strayed furthest from a whole count
proc ::lutrim::counter::worst {text corner} {
    variable worst_count
    set rows {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        set fields [split $line ,]
        if {[lindex $fields 0] eq "corner"} {
            continue
        }
        if {[llength $fields] != 5} {
            ::lutrim::fail "full-range report line $index has [llength $fields] fields, not 5"
        }
        lassign $fields where value periods stray state
        if {![string is integer -strict $value] || ![string is integer -strict $periods]
                || ![string is double -strict $stray] || $state ni {right wrong unseen}} {
            ::lutrim::fail "full-range report line $index is garbled: $line"
        }
        if {$where eq $corner} {
            lappend rows [list $value $stray $state]
        }
    }
    if {[llength $rows] == 0} {
        ::lutrim::fail "the full-range report has no row at $corner"
    }
    set wrong [lsort -integer [lmap row $rows {expr {[lindex $row 2] ne "right" ? [lindex $row 0] : [continue]}}]]
    if {[llength $wrong] > 0} {
        return [lrange $wrong 0 [expr {$worst_count - 1}]]
    }
    set strays [lsort -real -decreasing -index 1 [lsort -integer -index 0 $rows]]
    return [list [lindex $strays 0 0]]
}

proc ::lutrim::counter::bench {} {
    variable design
    variable report
    set settings [::lutrim::bench::environment]
    set corner [dict get $settings SIGNOFF_CORNER]
    if {![dict exists $design $corner]} {
        ::lutrim::fail "no design frequency of the counter at corner $corner"
    }
    set frequency [dict get $design $corner]
    set vdd [dict get $settings SIGNOFF_VDD]
    set netlist [dict get $settings SIGNOFF_NETLIST]
    set header [dict get $settings SIGNOFF_HEADER]
    set folder [dict get $settings SIGNOFF_DIR]
    file mkdir $folder
    puts [format "Circuit: * run at %s, %s v, %s c: tspc_counter from %s" \
        [dict get $settings SIGNOFF_PROCESS] $vdd [dict get $settings SIGNOFF_TEMP] $netlist]

    set path [::lutrim::path {*}$report]
    set worst [worst [::lutrim::read_file "full-range report" $path] $corner]
    puts "worst N of the full-range run ([::lutrim::relative $path]) at $corner: [join $worst {, }]"

    set schedules [dict create powerup [powerup_schedule $frequency $worst] search [search_schedule $frequency]]
    set jobs [dict create]
    dict for {name segments} $schedules {
        set window [window $segments [timeline $segments] [expr {$name eq "powerup" ? "powerup" : "step0"}]]
        dict set jobs $name [write_session $folder $name $segments $header $netlist {*}$window]
    }
    ::lutrim::char::simulate [dict map {name job} $jobs {lrange $job 0 1}]

    set states [dict create]
    dict for {name job} $jobs {
        lassign [read_session $name $job [dict get $schedules $name] $vdd] rows verdict
        dict set states $name $verdict
        if {$name eq "powerup"} {
            lassign [window [dict get $schedules $name] [lindex $job 3] powerup] from to
            lassign [supply_check $rows [::lutrim::read_file "ngspice log" [lindex $job 1]] $from $to] ok line
            puts "$name: $line"
            if {!$ok} {
                ::lutrim::fail "$name: lutrim's supply current disagrees with ngspice's own"
            }
            lassign [ripple $rows $from $to] percent mean
            # FOUT2 from the first power-up period to the end of the worst N
            lassign [timeline [dict get $schedules $name]] rises starts end
            lassign [halving_wave $rows $from $end $vdd] halved_wrong halved
            puts "$name: FOUT2 crossed half of VDD other than once in $halved_wrong of $halved FOUT periods"
        }
    }

    set segments [dict get $schedules powerup]
    set verdict [dict get $states powerup]
    set powerup [missed $segments $verdict powerup]
    set wrong [missed $segments $verdict worst]
    puts "after the power-up at the design frequency, divided wrongly or not seen: N [expr {[llength $powerup] ? [join $powerup {, }] : {none}}]"
    puts "worst N of the full-range run divided wrongly or not seen: N [expr {[llength $wrong] ? [join $wrong {, }] : {none}}]"
    lassign [highest [dict get $schedules search] [dict get $states search]] limit failed
    if {!$failed} {
        puts "note: no step of the search failed, so clock_max_mhz is a lower bound"
    }
    puts "powerup_wrong = [llength $powerup]"
    puts "wrong = [llength $wrong]"
    puts "fout2_wrong = $halved_wrong"
    puts [format "design_clock_mhz = %.1f" [expr {$frequency / 2e6}]]
    puts [format "clock_max_mhz = %.1f" [expr {$limit / 2e6}]]
    puts [format "supply_ripple_pct = %.1f" $percent]
    puts [format "supply_mean_ua = %.2f" [expr {1e6 * $mean}]]
}

# The full-range run: every N from the top down at the design frequency, at tt and ss, on the
# header and netlist of the last tspc signoff run, in sessions side by side. It is no part
# of CI; its report names the worst N that the bench takes.
proc ::lutrim::counter::range_values {} {
    variable lowest
    variable highest
    variable range_sessions
    set total 0
    for {set value $lowest} {$value <= $highest} {incr value} {
        incr total $value
    }
    set share [expr {double($total) / $range_sessions}]
    set ranges {}
    set current {}
    set sum 0
    for {set value $highest} {$value >= $lowest} {incr value -1} {
        lappend current $value
        incr sum $value
        if {$sum >= $share && [llength $ranges] < $range_sessions - 1} {
            lappend ranges $current
            set current {}
            set sum 0
        }
    }
    if {[llength $current]} {
        lappend ranges $current
    }
    return $ranges
}

# a report row for every N: periods judged, the largest stray from the whole count, verdict
proc ::lutrim::counter::range_rows {corner segments periods states} {
    set rows {}
    foreach segment $segments state $states {
        if {[dict get $segment kind] ne "range"} {
            continue
        }
        set value [dict get $segment value]
        set count 0
        set stray 0.0
        foreach period $periods {
            lassign $period start index judged counted ok
            if {$judged == $value && [dict get [lindex $segments $index] kind] eq "range"} {
                incr count
                set stray [expr {max($stray, abs($counted - $value))}]
            }
        }
        lappend rows [format "%s,%d,%d,%.3f,%s" $corner $value $count $stray $state]
    }
    return $rows
}

proc ::lutrim::counter::range {} {
    variable design
    variable report
    ::lutrim::kit::check
    set jobs [dict create]
    set schedules [dict create]
    foreach corner {tt ss} {
        set source [::lutrim::path build signoff tspc spec tspc_counter $corner]
        set header [file join $source header.spice]
        set netlist [file join $source cells.spice]
        foreach path [list $header $netlist] {
            if {![file isfile $path]} {
                ::lutrim::fail "no [::lutrim::relative $path]; run signoff on signoff/tspc.toml first"
            }
        }
        set folder [::lutrim::path build counter range $corner]
        file delete -force $folder
        file mkdir $folder
        set frequency [dict get $design $corner]
        foreach values [range_values] {
            set name $corner.[lindex $values 0]_[lindex $values end]
            set segments [range_schedule $frequency $values]
            dict set schedules $name [list $corner $segments]
            set window [window $segments [timeline $segments] range]
            dict set jobs $name [write_session $folder $name $segments $header $netlist {*}$window]
        }
    }
    ::lutrim::char::simulate [dict map {name job} $jobs {lrange $job 0 1}]

    set vdd {tt 1.2 ss 1.08}
    set rows {}
    dict for {name job} $jobs {
        lassign [dict get $schedules $name] corner segments
        lassign [read_session $name $job $segments [dict get $vdd $corner]] wave states periods
        lappend rows {*}[range_rows $corner $segments $periods $states]
    }
    set record [::lutrim::char::record "bin/lutrim counter range"]
    set lines [list "# written by [dict get $record command] at commit [dict get $record commit], [dict get $record date]," \
        "# on the netlist and header of signoff's tspc run; each N held at the design frequency (5 GHz tt, 3 GHz ss)" \
        "corner,n,periods,stray,verdict"]
    lappend lines {*}[lsort -dictionary $rows]
    set path [::lutrim::path {*}$report]
    ::lutrim::char::write $path [join $lines \n]\n
    foreach corner {tt ss} {
        puts "worst N at $corner: [join [worst [join $lines \n] $corner] {, }]"
    }
    puts "wrote [::lutrim::relative $path]"
}

proc ::lutrim::command::counter {args} {
    switch -- [lindex $args 0] {
        bench {
            ::lutrim::counter::bench
        }
        range {
            ::lutrim::counter::range
        }
        logic {
            ::lutrim::counter::logic
        }
        paths {
            ::lutrim::timing::paths
        }
        sdf {
            ::lutrim::timing::sdf
        }
        timing {
            ::lutrim::counter::timing
        }
        default {
            ::lutrim::fail "counter takes bench, range, logic, paths, sdf or timing"
        }
    }
}
