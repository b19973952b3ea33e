namespace eval ::lutrim::counter {
    variable top tspc_counter
    variable gds {build counter 6_final.gds}
    variable netlist {build counter tspc_counter.spice}
    # the block's ports as the bench connects them; Magic names the bus bits N[0] to N[4]
    variable ports {CLK N[0] N[1] N[2] N[3] N[4] MC FOUT VDD VSS}

    # design input frequency of the demonstrator at each corner, Hz
    variable design {tt 5e9 ss 3e9}
    # every N of the range; codes 0 and 1 of the N port divide by 32 and 33
    variable lowest 4
    variable highest 33
    # the sweep runs from highest to lowest N in this many sessions side by side
    variable sessions 6
    # input periods before the division value starts to step, at this share of the design
    # frequency, because a start at the design frequency itself left the ring wrong
    variable warmup 50
    variable start_share 0.6
    # a period may lie this far from a whole number of input periods, because FOUT's delay varies
    variable settle 0.25
    # The highest clock comes from input frequencies that rise after the release, between
    # these shares of the design frequency: N = 5 and 4 reload every second clock, and
    # N = 33 and 32 walk the token through every position; each has its count of periods.
    variable chirp {0.6 1.4}
    variable chirps {short {5 60} long {33 8}}
    # largest time step, ps
    variable step_ps 40

    variable failure {(?i)^\s*error|simulation interrupted|no simulations run|timestep too small|undefined|fatal}
}

::lutrim::register counter "counter extract | counter logic | counter bench | counter judge" \
    "extract the routed TSPC counter, simulate its routed netlist in Icarus, run its bench as a signoff command bench, or judge that bench's figures"

# routed block to a flat netlist with wiring capacitance
proc ::lutrim::counter::extract {} {
    variable top
    variable gds
    variable netlist
    variable ports
    set kit [::lutrim::kit::check]
    set layout [::lutrim::path {*}$gds]
    if {![file isfile $layout]} {
        ::lutrim::fail "no routed counter [::lutrim::relative $layout]; run the counter flow first"
    }
    set folder [::lutrim::path build counter extract]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "crashbackups stop" \
        "drc off" \
        "gds readonly true" \
        "gds read [file normalize $layout]" \
        "load $top" \
        "select top cell" \
        "expand" \
        "flatten flat" \
        "load flat" \
        "select top cell" \
        "extract do local" \
        "extract no resistance" \
        "extract do aliases" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice hierarchy off" \
        "ext2spice subcircuit top on" \
        "ext2spice cthresh 0" \
        "ext2spice -o flat.spice" \
        "quit -noprompt"] \n]
    close $channel

    set rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set log [file join $folder extract.log]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script >& $log < /dev/null} message]
    cd $here
    if {$status} {
        ::lutrim::fail "Magic failed on the counter: [::lutrim::first_line $message], see [::lutrim::relative $log]"
    }
    set text [rename_ports [::lutrim::read_file "extracted counter" [file join $folder flat.spice]]]
    set path [::lutrim::path {*}$netlist]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "counter: [devices $text] devices, [capacitors $text] capacitors in [::lutrim::relative $path]"
}

# the flat cell becomes the block, with the ports in the bench's order and plain bus names
proc ::lutrim::counter::rename_ports {text} {
    variable top
    variable ports
    if {![regexp -line {^\.subckt flat (.*)$} $text -> found]} {
        ::lutrim::fail "the extracted counter has no subcircuit flat"
    }
    set found [string trim $found]
    foreach port $ports {
        if {$port ni $found} {
            ::lutrim::fail "the extracted counter has no port $port"
        }
    }
    foreach port $found {
        if {$port ni $ports} {
            ::lutrim::fail "the extracted counter has a port $port that the bench does not drive"
        }
    }
    set names [lmap port $ports {spice_name $port}]
    set text [regsub -line {^\.subckt flat .*$} $text ".subckt $top [join $names]"]
    set text [regsub -all {N\[([0-9])\]} $text {N_\1}]
    if {[devices $text] == 0} {
        ::lutrim::fail "the extracted counter holds no transistor"
    }
    return $text
}

proc ::lutrim::counter::spice_name {port} {
    return [regsub {^N\[([0-9])\]$} $port {N_\1}]
}

proc ::lutrim::counter::devices {text} {
    return [regexp -all -line -nocase {^x\S*\s.*\ssg13_lv_[np]mos\s} $text]
}

proc ::lutrim::counter::capacitors {text} {
    return [regexp -all -line -nocase {^c\S*\s} $text]
}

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

# the sweep's sessions: ranges of N from the top down, with near equal sums of N
proc ::lutrim::counter::ranges {} {
    variable lowest
    variable highest
    variable sessions
    set total 0
    for {set value $lowest} {$value <= $highest} {incr value} {
        incr total $value
    }
    set share [expr {double($total) / $sessions}]
    set ranges {}
    set top $highest
    set sum 0
    for {set value $highest} {$value >= $lowest} {incr value -1} {
        incr sum $value
        if {$sum >= $share && [llength $ranges] < $sessions - 1 && $value > $lowest} {
            lappend ranges [list $top $value]
            set top [expr {$value - 1}]
            set sum 0
        }
    }
    lappend ranges [list $top $lowest]
    return $ranges
}

# one deck's values: start and end frequency, the first code and whether the upper bits step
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

proc ::lutrim::counter::deck {template header netlist values} {
    set lines [split $template \n]
    if {![string match "\\**" [lindex $lines 0]]} {
        ::lutrim::fail "the counter bench has no title line"
    }
    dict set values header $header
    dict set values netlist $netlist
    return [fill $template $values]
}

# settings of a sweep session over N from high down to low at frequency f
proc ::lutrim::counter::sweep_values {high low frequency data} {
    variable warmup
    variable start_share
    variable step_ps
    set code [code $high]
    set sum 0
    for {set value $low} {$value <= $high} {incr value} {
        incr sum $value
    }
    set start [expr {$start_share * $frequency}]
    set release [expr {$warmup / $start}]
    set periods [expr {2 * $high + 2 * $sum + $low + 8}]
    set values [dict create f0 $start slope 0 jump [expr {$frequency - $start}] \
        release [format %.6gn [expr {1e9 * $release}]] \
        stop [format %.6gn [expr {1e9 * ($release + $periods / $frequency)}]] \
        step [format %gp $step_ps] data $data]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set values ic$bit [expr {($code >> $bit) & 1}]
        dict set values count$bit one_d
    }
    return $values
}

# settings of a rising-frequency run, in which N steps between an odd value and the even one below
proc ::lutrim::counter::chirp_values {frequency data top periods} {
    variable warmup
    variable chirp
    variable step_ps
    lassign $chirp low high
    set start [expr {$low * $frequency}]
    set end [expr {$high * $frequency}]
    set release [expr {$warmup / $start}]
    set rising [expr {(($top - 0.5) * $periods + 10) / (($start + $end) / 2.0)}]
    set values [dict create f0 $start slope [format %.6g [expr {($end - $start) / $rising}]] jump 0 \
        release [format %.6gn [expr {1e9 * $release}]] \
        stop [format %.6gn [expr {1e9 * ($release + $rising)}]] \
        step [format %gp $step_ps] data $data]
    set code [code $top]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set values ic$bit [expr {($code >> $bit) & 1}]
        dict set values count$bit [expr {$bit == 0 ? "one_d" : "zero_d"}]
    }
    return $values
}

# columns: time, FOUT, N[0] to N[4], the supply current
proc ::lutrim::counter::read_wave {path} {
    set text [::lutrim::read_file "counter waveform" $path]
    set rows {}
    set index 0
    foreach line [split $text \n] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 14} {
            ::lutrim::fail "[::lutrim::relative $path] line $index has [llength $words] columns, not 14"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                ::lutrim::fail "[::lutrim::relative $path] line $index holds '$word', not a number"
            }
        }
        set row [list [lindex $words 0]]
        foreach column {1 3 5 7 9 11 13} {
            lappend row [lindex $words $column]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        ::lutrim::fail "[::lutrim::relative $path] holds no waveform"
    }
    return $rows
}

# each rising FOUT crossing of half the supply, with the N code on the port at that time
proc ::lutrim::counter::rises {rows vdd} {
    set half [expr {$vdd / 2.0}]
    set found {}
    set previous {}
    foreach row $rows {
        lassign $row time fout
        if {$previous ne ""} {
            lassign $previous before level
            if {$level < $half && $fout >= $half} {
                set at [expr {$before + ($half - $level) * ($time - $before) / ($fout - $level)}]
                set code 0
                foreach bit {0 1 2 3 4} {
                    if {[lindex $row [expr {2 + $bit}]] > $half} {
                        incr code [expr {1 << $bit}]
                    }
                }
                lappend found [list $at $code]
            }
        }
        set previous [list $time $fout]
    }
    return $found
}

# input periods between two times of a clock at f0 whose frequency steps up by jump at ramp
# and rises linearly from there
proc ::lutrim::counter::cycles {from to f0 slope {ramp 0} {jump 0}} {
    set late [expr {max($to - $ramp, 0.0)}]
    set early [expr {max($from - $ramp, 0.0)}]
    return [expr {$f0 * ($to - $from) + $jump * ($late - $early) + 0.5 * $slope * ($late * $late - $early * $early)}]
}

proc ::lutrim::counter::frequency {time f0 slope {ramp 0} {jump 0}} {
    set after [expr {$time > $ramp ? 1 : 0}]
    return [expr {$f0 + $after * $jump + $slope * max($time - $ramp, 0.0)}]
}

# every whole output period that starts after the release and whose N stood through the
# period before, judged against that N; the bench holds each N for two periods, because
# the first can load a value that is still settling through the decode of the static N port
proc ::lutrim::counter::periods {found f0 slope release {ramp 0} {jump 0}} {
    variable settle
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
        set counted [cycles $start $end $f0 $slope $ramp $jump]
        set whole [expr {round($counted)}]
        set wanted [divisor $code]
        set ok [expr {$wanted > 0 && $whole == $wanted && abs($counted - $whole) <= $settle}]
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

# the input frequency at the start of the first wrong period, and whether one was wrong; a run
# with no whole period after the release has failed at its starting frequency
proc ::lutrim::counter::highest {periods f0 slope {ramp 0}} {
    if {[llength $periods] == 0} {
        return [list $f0 1]
    }
    foreach period $periods {
        lassign $period start wanted counted ok
        if {!$ok} {
            return [list [frequency $start $f0 $slope $ramp] 1]
        }
    }
    return [list [frequency [lindex $periods end 0] $f0 $slope $ramp] 0]
}

# peak-to-peak supply current over its mean, between two times
proc ::lutrim::counter::ripple {rows from to} {
    set low {}
    set high {}
    set charge 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set current [expr {-[lindex $row 7]}]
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

# a time as the decks write it, such as 16.6667n
proc ::lutrim::counter::seconds {text} {
    if {![regexp {^([0-9.eE+-]+)n$} $text -> value] || ![string is double -strict $value]} {
        ::lutrim::fail "'$text' is no time in ns"
    }
    return [expr {1e-9 * $value}]
}

# lutrim's mean and peak-to-peak supply current over the run after the start-up against
# ngspice's own avg and pp of the same current over the same window, within a share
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

proc ::lutrim::counter::bench {} {
    variable chirps
    variable design
    variable netlist
    variable lowest
    variable highest
    set settings [::lutrim::bench::environment]
    set corner [dict get $settings SIGNOFF_CORNER]
    if {![dict exists $design $corner]} {
        ::lutrim::fail "no design frequency of the counter at corner $corner"
    }
    set frequency [dict get $design $corner]
    set vdd [dict get $settings SIGNOFF_VDD]
    set circuit [::lutrim::path {*}$netlist]
    if {![file isfile $circuit]} {
        ::lutrim::fail "no extracted counter [::lutrim::relative $circuit]; run lutrim counter extract first"
    }
    set template [::lutrim::read_file "counter bench" [::lutrim::path benches tspc_counter.sp]]
    puts [format "Circuit: * run at %s, %s v, %s c: tspc_counter, routed and extracted" \
        [dict get $settings SIGNOFF_PROCESS] $vdd [dict get $settings SIGNOFF_TEMP]]
    set header [dict get $settings SIGNOFF_HEADER]
    set folder [dict get $settings SIGNOFF_DIR]
    file mkdir $folder

    # the sweep from the top down, so that P has at least three clocks to settle after a step
    set jobs [dict create]
    set runs [dict create]
    foreach range [ranges] {
        lassign $range high low
        set name sweep_${high}_$low
        set values [sweep_values $high $low $frequency [file join $folder $name.txt]]
        dict set runs $name [list $values $high $low]
        set deck [file join $folder $name.sp]
        ::lutrim::char::write $deck [deck $template $header $circuit $values]
        dict set jobs $name [list $deck [file join $folder $name.log]]
    }
    dict for {kind setting} $chirps {
        lassign $setting top periods
        set name chirp_$kind
        set values [chirp_values $frequency [file join $folder $name.txt] $top $periods]
        dict set runs $name [list $values $top [expr {$top - 1}]]
        ::lutrim::char::write [file join $folder $name.sp] [deck $template $header $circuit $values]
        dict set jobs $name [list [file join $folder $name.sp] [file join $folder $name.log]]
    }
    ::lutrim::char::simulate $jobs

    set all {}
    set spread {}
    set limits {}
    dict for {name job} $jobs {
        check_log [::lutrim::read_file "ngspice log" [lindex $job 1]]
    }
    dict for {name run} $runs {
        lassign $run values high low
        set rows [read_wave [dict get $values data]]
        set found [rises $rows $vdd]
        set f0 [dict get $values f0]
        set slope [dict get $values slope]
        set jump [dict get $values jump]
        # the frequency changes where the start-up ends
        set release [seconds [dict get $values release]]
        set judged [periods $found $f0 $slope $release $release $jump]
        foreach period $judged {
            lassign $period start wanted counted ok
            puts [format "period %s at %.4f ns: N %d, %.3f input periods%s" $name [expr {1e9 * $start}] \
                $wanted $counted [expr {$ok ? "" : " (wrong)"}]]
        }
        if {[string match chirp_* $name]} {
            lassign [highest $judged $f0 $slope $release] limit failed
            set how [expr {$failed ? "first wrong period" : "no wrong period up to its end"}]
            if {[llength $judged] == 0} {
                set how "no whole period after the release, so wrong from the start"
            }
            puts [format "%s: %s at an input of %.3f GHz" $name $how [expr {$limit / 1e9}]]
            lappend limits [list $limit $failed]
            continue
        }
        lappend all {*}$judged
        lassign [supply_check $rows [::lutrim::read_file "ngspice log" [lindex [dict get $jobs $name] 1]] \
            $release [seconds [dict get $values stop]]] ok line
        puts "$name: $line"
        if {!$ok} {
            ::lutrim::fail "$name: lutrim's supply current disagrees with ngspice's own"
        }
        if {[llength $judged] > 0} {
            lassign [ripple $rows [lindex $judged 0 0] [lindex $found end 0]] percent mean
            lappend spread [list $percent $mean]
        }
    }

    set missed [wrong $all $lowest $highest]
    puts "divided wrongly or not seen: N [expr {[llength $missed] ? [join $missed {, }] : {none}}]"
    puts "wrong = [llength $missed]"
    puts [format "design_clock_mhz = %.1f" [expr {$frequency / 2e6}]]
    lassign [lindex [lsort -real -index 0 $limits] 0] limit failed
    if {!$failed} {
        puts "note: no rising-frequency run met a wrong period, so clock_max_mhz is a lower bound"
    }
    puts [format "clock_max_mhz = %.1f" [expr {$limit / 2e6}]]
    if {[llength $spread] == 0} {
        ::lutrim::fail "no sweep session has a judged period, so the supply current was not measured"
    }
    set worst [lindex [lsort -real -decreasing -index 0 $spread] 0]
    puts [format "supply_ripple_pct = %.1f" [lindex $worst 0]]
    puts [format "supply_mean_ua = %.2f" [expr {1e6 * [lindex $worst 1]}]]
}

proc ::lutrim::command::counter {args} {
    switch -- [lindex $args 0] {
        extract {
            ::lutrim::counter::extract
        }
        logic {
            ::lutrim::counter::logic
        }
        bench {
            ::lutrim::counter::bench
        }
        judge {
            ::lutrim::counter::verdict
        }
        default {
            ::lutrim::fail "counter takes extract, logic, bench or judge"
        }
    }
}

# Second simulation of the function: the routed netlist in Icarus Verilog with the kit's cell
# models and the generated tspc_dff_1 model, every flip-flop starting from a random value
namespace eval ::lutrim::counter {
    variable routed {build counter tspc_counter.v}
    # input period of the logic run, ps: slow enough that only the function counts
    variable logic_period 1000
    variable logic_seed 7
}

proc ::lutrim::counter::testbench {netlist} {
    variable lowest
    variable highest
    variable warmup
    variable logic_period
    variable logic_seed
    set names {}
    foreach {whole name} [regexp -all -inline -line {^\s*tspc_dff_1\s+(\\\S+\s|\S+)} $netlist] {
        lappend names [string trim $name]
    }
    if {[llength $names] == 0} {
        ::lutrim::fail "the routed counter holds no tspc_dff_1"
    }
    set release [expr {$warmup * $logic_period}]
    set count [expr {2 * ($highest - $lowest) + 1}]
    set lines [list \
        "`timescale 1ps/1ps" \
        "module bench;" \
        "    reg fin = 0;" \
        "    always #[expr {$logic_period / 2}] fin = ~fin;" \
        "" \
        "    // ideal 2/3 prescaler, MC sampled two input periods after its rising output" \
        "    reg first = 0, second = 0;" \
        "    wire mc, fout;" \
        "    always @(posedge fin) begin" \
        "        first <= ~(first | (second & mc));" \
        "        second <= first;" \
        "    end" \
        "" \
        "    // N from $highest down to $lowest, each held for two output periods after the release" \
        "    integer step = 0;" \
        "    always @(negedge fout) if (\$time > $release && step < $count) step <= step + 1;" \
        "    wire \[5:0\] value = $highest - step / 2;" \
        "    wire \[4:0\] n = value\[4:0\];" \
        "" \
        "    tspc_counter dut (.CLK(first), .N(n), .MC(mc), .FOUT(fout));" \
        "" \
        "    integer edges = 0;" \
        "    always @(posedge fin) edges = edges + 1;" \
        "    always @(posedge fout) if (\$time > 0) \$display(\"rise %0d %0d\", edges, n);" \
        "" \
        "    integer seed = $logic_seed;" \
        "    initial begin"]
    foreach name $names {
        set reference [expr {[string match \\\\* $name] ? "$name " : $name}]
        lappend lines "        dut.$reference.stored = \$random(seed);"
    }
    set sum 0
    for {set value $lowest} {$value <= $highest} {incr value} {
        incr sum $value
    }
    set stop [expr {($warmup + 2 * $sum + 4 * $highest) * $logic_period}]
    lappend lines \
        "        #$stop \$finish;" \
        "    end" \
        "endmodule"
    return [join $lines \n]\n
}

# rises as "rise EDGE CODE" lines, in input periods, to the rise list that periods judges
proc ::lutrim::counter::logic_rises {text} {
    variable logic_period
    set found {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq "" || [string match "*\$finish called*" $line]} {
            continue
        }
        if {![regexp {^rise ([0-9]+) ([0-9]+)$} [string trim $line] -> edge code]} {
            ::lutrim::fail "logic run line $index is not a rise: [string trim $line]"
        }
        lappend found [list [expr {$edge * $logic_period * 1e-12}] $code]
    }
    if {[llength $found] < 2} {
        ::lutrim::fail "the logic run printed no whole period"
    }
    return $found
}

proc ::lutrim::counter::logic {} {
    variable routed
    variable lowest
    variable highest
    variable warmup
    variable logic_period
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            ::lutrim::fail "$tool not found on PATH"
        }
    }
    ::lutrim::kit::check
    set path [::lutrim::path {*}$routed]
    set netlist [::lutrim::read_file "routed counter netlist" $path]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set folder [::lutrim::path build counter logic]
    file mkdir $folder
    set bench [file join $folder bench.v]
    ::lutrim::char::write $bench [testbench $netlist]
    set program [file join $folder bench.vvp]
    if {[catch {exec iverilog -g2012 -o $program $bench $path [::lutrim::path cells tspc_dff_1.v] \
            [file join $models sg13g2_udp.v] [file join $models sg13g2_stdcell.v] 2>@1} message]} {
        ::lutrim::fail "iverilog failed on the routed counter: [::lutrim::first_line $message]"
    }
    if {[catch {exec vvp -n $program 2>@1} output]} {
        ::lutrim::fail "vvp failed on the routed counter: [::lutrim::first_line $output]"
    }
    ::lutrim::char::write [file join $folder run.log] $output\n
    set release [expr {$warmup * $logic_period * 1e-12}]
    set judged [periods [logic_rises $output] [expr {1e12 / $logic_period}] 0 $release]
    set missed [wrong $judged $lowest $highest]
    puts "counter logic: [llength $judged] periods judged in the routed netlist, wrong N: [expr {[llength $missed] ? [join $missed { }] : {none}}]"
    if {[llength $missed]} {
        ::lutrim::fail "the routed counter's netlist divides wrongly by N = [join $missed {, }]"
    }
}

# The counter bench's figures, judged by lutrim against the design frequency, because signoff
# takes a command bench's figures only from the netlist of a library cell. A miss passes as
# open only with a row lutrim:counter:ITEM in signoff/pending.
namespace eval ::lutrim::counter {
    variable judged_corners {tt ss}
}

proc ::lutrim::counter::figures {path} {
    set text [::lutrim::read_file "counter bench log" $path]
    set found [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            ::lutrim::fail "[::lutrim::relative $path] line $index: $name is not a number: $value"
        }
        if {[dict exists $found $name]} {
            ::lutrim::fail "[::lutrim::relative $path]: $name printed twice"
        }
        dict set found $name $value
    }
    foreach name {wrong design_clock_mhz clock_max_mhz supply_ripple_pct} {
        if {![dict exists $found $name]} {
            ::lutrim::fail "[::lutrim::relative $path]: no figure $name"
        }
    }
    return $found
}

# rows of signoff/pending that name lutrim:counter items
proc ::lutrim::counter::open_items {text} {
    set items {}
    foreach line [split $text \n] {
        if {[regexp {^lutrim:counter:(\S+)\s} $line -> item]} {
            lappend items $item
        }
    }
    return $items
}

# one line and a state (pass, open or fail) for each item of each corner's log
proc ::lutrim::counter::judge {logs pending} {
    set lines {}
    set failed 0
    set seen {}
    dict for {corner path} $logs {
        set found [figures $path]
        set wrong [dict get $found wrong]
        set clock [dict get $found clock_max_mhz]
        set design [dict get $found design_clock_mhz]
        foreach {item ok text} [list \
                divides_$corner [expr {$wrong == 0}] "$wrong N of the range divided wrongly at the design frequency" \
                clock_$corner [expr {$clock >= $design}] [format "highest clock %.1f MHz against %.1f MHz" $clock $design]] {
            lappend seen $item
            if {$ok} {
                set state PASS
                if {$item in $pending} {
                    set state FAIL
                    set text "$text, but signoff/pending still lists it"
                }
            } elseif {$item in $pending} {
                set state OPEN
            } else {
                set state FAIL
            }
            if {$state eq "FAIL"} {
                incr failed
            }
            lappend lines [format "%-5s %-12s %s" $state $item $text]
        }
        lappend lines [format "      ripple_$corner   supply current peak-to-peak %.1f %% of its mean" \
            [dict get $found supply_ripple_pct]]
    }
    foreach item $pending {
        if {$item ni $seen} {
            lappend lines "FAIL  $item signoff/pending lists an item that the counter bench does not have"
            incr failed
        }
    }
    return [list $failed $lines]
}

proc ::lutrim::counter::verdict {} {
    variable judged_corners
    set logs [dict create]
    foreach corner $judged_corners {
        dict set logs $corner [::lutrim::path build signoff tspc spec tspc_counter $corner command.log]
    }
    set pending [open_items [::lutrim::read_file "pending list" [::lutrim::path signoff pending]]]
    lassign [judge $logs $pending] failed lines
    foreach line $lines {
        puts $line
    }
    if {$failed} {
        ::lutrim::fail "$failed of the counter bench's items failed"
    }
}
