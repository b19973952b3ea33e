# Second simulation of the function: the routed netlist in Icarus Verilog with the kit's cell
# models and the generated models of tspc_dff_1 and tspc_div2_1, every flip-flop and toggle
# cell starting from a random value
namespace eval ::lutrim::counter {
    variable routed {build counter tspc_counter.v}
    # input period of the logic run, ps: slow enough that only the function counts
    variable logic_period 1000
    variable logic_seed 7
    # ps before the input clock starts, longer than any path through the gates with SDF delays
    variable start 4000
}

proc ::lutrim::counter::testbench {netlist {period ""} {sdf ""}} {
    variable lowest
    variable highest
    variable warmup
    variable logic_period
    variable logic_seed
    variable start
    if {$period eq ""} {
        set period $logic_period
    }
    set names {}
    foreach cell {tspc_dff_1 tspc_div2_1} {
        set found [regexp -all -inline -line "^\\s*$cell\\s+(\\\\\\S+\\s|\\S+)" $netlist]
        if {[llength $found] == 0} {
            ::lutrim::fail "the routed counter holds no $cell"
        }
        foreach {whole name} $found {
            lappend names [string trim $name]
        }
    }
    set release [expr {$warmup * $period}]
    set count [expr {2 * ($highest - $lowest) + 1}]
    set lines [list \
        "`timescale 1ps/1fs" \
        "module bench;" \
        "    reg fin = 0;" \
        "    // the input clock starts once the random start state has settled through the gates" \
        "    initial begin" \
        "        #$start;" \
        "        forever #[format %.3f [expr {$period / 2.0}]] fin = ~fin;" \
        "    end" \
        "" \
        "    // ideal 2/3 prescaler, MC sampled two input periods after its rising output" \
        "    reg first = 0, second = 0;" \
        "    wire mc, fout, fout2;" \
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
        "    tspc_counter dut (.CLK(first), .N(n), .MC(mc), .FOUT(fout), .FOUT2(fout2));" \
        "" \
        "    integer edges = 0;" \
        "    always @(posedge fin) edges = edges + 1;" \
        "    always @(posedge fout) if (\$time > 0) \$display(\"rise %0d %0d\", edges, n);" \
        "    always @(fout2) if (\$time > 0) \$display(\"half %0d\", edges);" \
        "" \
        "    integer seed = $logic_seed;" \
        "    initial begin"]
    if {$sdf ne ""} {
        lappend lines "        \$sdf_annotate(\"[file normalize $sdf]\", dut);"
    }
    foreach name $names {
        set reference [expr {[string match \\\\* $name] ? "$name " : $name}]
        lappend lines "        dut.$reference.stored = \$random(seed);"
    }
    set sum 0
    for {set value $lowest} {$value <= $highest} {incr value} {
        incr sum $value
    }
    set stop [expr {$start + ($warmup + 2 * $sum + 4 * $highest) * $period}]
    lappend lines \
        "        #[format %.3f $stop] \$finish;" \
        "    end" \
        "endmodule"
    return [join $lines \n]\n
}

# rises as "rise EDGE CODE" lines, in input periods, to the rise list that periods judges
proc ::lutrim::counter::logic_rises {text {period ""}} {
    variable logic_period
    if {$period eq ""} {
        set period $logic_period
    }
    set found {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq "" || [string match "*\$finish called*" $line]
                || [regexp {^half [0-9]+$} [string trim $line]]} {
            continue
        }
        if {![regexp {^rise ([0-9]+) ([0-9]+)$} [string trim $line] -> edge code]} {
            ::lutrim::fail "logic run line $index is not a rise: [string trim $line]"
        }
        lappend found [list [expr {$edge * $period * 1e-12}] $code]
    }
    if {[llength $found] < 2} {
        ::lutrim::fail "the logic run printed no whole period"
    }
    return $found
}

# FOUT2 against FOUT in a logic run's lines: of the FOUT periods that start after the release
# (an input edge count), the number in which FOUT2 does not change exactly once, and how many
# periods were judged. A FOUT2 that changes once in every FOUT period is FOUT halved, high for
# exactly one FOUT period.
proc ::lutrim::counter::halving {text release} {
    set changes ""
    set judged 0
    set wrong 0
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        if {[regexp {^rise ([0-9]+) [0-9]+$} $line -> edge]} {
            if {$changes ne ""} {
                incr judged
                if {$changes != 1} {
                    incr wrong
                }
            }
            set changes [expr {$edge > $release ? 0 : ""}]
        } elseif {[regexp {^half [0-9]+$} $line]} {
            if {$changes ne ""} {
                incr changes
            }
        } elseif {$line ne "" && ![string match "*\$finish called*" $line]} {
            ::lutrim::fail "logic run line $index is neither a rise nor a FOUT2 change: $line"
        }
    }
    if {$judged == 0} {
        ::lutrim::fail "the logic run has no whole FOUT period after the release to judge FOUT2 in"
    }
    return [list $wrong $judged]
}

proc ::lutrim::counter::logic {} {
    variable routed
    variable lowest
    variable highest
    variable warmup
    variable logic_period
    ::lutrim::need_tools {iverilog vvp}
    ::lutrim::kit::check
    set folder [::lutrim::path build counter logic]
    file mkdir $folder
    set output [gate_run $folder run [::lutrim::path {*}$routed] $logic_period ""]
    set release [expr {$warmup * $logic_period * 1e-12}]
    set judged [periods [logic_rises $output] [expr {1e12 / $logic_period}] $release]
    set missed [wrong $judged $lowest $highest]
    lassign [halving $output $warmup] halved_wrong halved
    puts "counter logic: [llength $judged] periods judged in the routed netlist, wrong N: [expr {[llength $missed] ? [join $missed { }] : {none}}]"
    puts "counter logic: FOUT2 changed other than once in $halved_wrong of $halved FOUT periods"
    if {[llength $missed]} {
        ::lutrim::fail "the routed counter's netlist divides wrongly by N = [join $missed {, }]"
    }
    if {$halved_wrong} {
        ::lutrim::fail "the routed counter's FOUT2 is not FOUT halved in $halved_wrong FOUT periods"
    }
}

# Gate-level timing: the same bench on the routed netlist compiled with specify blocks and the
# derated SDF of lutrim counter sdf. Icarus applies no SDF timing check, so the clock runs at the
# design period less the largest SETUP of the SDF, and one run at a share of the derated static
# minimum period must divide wrongly, or the SDF delays did not act.
namespace eval ::lutrim::counter {
    variable too_fast 0.85
}

# one compiled run of the bench on a netlist, its output checked for any SDF message
proc ::lutrim::counter::gate_run {folder name netlist period sdf} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set bench [file join $folder $name.v]
    ::lutrim::char::write $bench [testbench [::lutrim::read_file "routed counter netlist" $netlist] $period $sdf]
    set program [file join $folder $name.vvp]
    set options [expr {$sdf eq "" ? {} : {-gspecify -ginterconnect}}]
    if {[catch {exec iverilog -g2012 {*}$options -o $program $bench $netlist [::lutrim::path cells tspc_dff_1.v] \
            [::lutrim::path cells tspc_div2_1.v] \
            [file join $models sg13g2_udp.v] [file join $models sg13g2_stdcell.v] 2>@1} message]} {
        ::lutrim::fail "iverilog failed on the routed counter: [::lutrim::first_line $message]"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $program 2>@1} output]
    cd $here
    ::lutrim::char::write [file join $folder $name.log] $output\n
    foreach line [split $output \n] {
        if {[regexp -nocase {sdf|error|warning} $line]} {
            ::lutrim::fail "vvp on $name: [string trim $line]"
        }
    }
    if {$status} {
        ::lutrim::fail "vvp failed on $name: [::lutrim::first_line $output]"
    }
    return $output
}

# N that divide wrongly in a run at a counter clock period, ps
proc ::lutrim::counter::gate_wrong {folder name netlist clock sdf} {
    variable lowest
    variable highest
    variable warmup
    set period [expr {$clock / 2.0}]
    set output [gate_run $folder $name $netlist $period $sdf]
    set release [expr {$warmup * $period * 1e-12}]
    set judged [periods [logic_rises $output $period] [expr {1e12 / $period}] $release]
    set missed [wrong $judged $lowest $highest]
    if {[lindex [halving $output $warmup] 0] > 0} {
        lappend missed FOUT2
    }
    return $missed
}

# rows of signoff/pending that name lutrim:timing:CORNER
proc ::lutrim::counter::timing_open {text} {
    set corners {}
    foreach line [split $text \n] {
        if {[regexp {^lutrim:timing:(\S+)\s} $line -> corner]} {
            lappend corners $corner
        }
    }
    return $corners
}

# one line and a state for each corner's runs: {corner clock wrong limit fast_wrong}
proc ::lutrim::counter::timing_verdict {results pending} {
    set failed 0
    set lines {}
    foreach result $results {
        lassign $result corner clock missed limit fast fast_missed
        set state PASS
        set text ""
        if {[llength $fast_missed] == 0} {
            set state FAIL
            set text ", but the run at [format %.1f $fast] ps divided every N, so the SDF delays did not act"
        } elseif {[llength $missed] > 0} {
            set state [expr {$corner in $pending ? "OPEN" : "FAIL"}]
        } elseif {$corner in $pending} {
            set state FAIL
            set text ", but signoff/pending still lists lutrim:timing:$corner"
        }
        if {$state eq "FAIL"} {
            incr failed
        }
        lappend lines [format "%-4s %s: clock %.1f ps, wrong N: %s; derated static minimum %.1f ps, at %.1f ps wrong N: %s%s" \
            $state $corner $clock [expr {[llength $missed] ? [join $missed { }] : "none"}] $limit $fast \
            [expr {[llength $fast_missed] ? [join $fast_missed { }] : "none"}] $text]
    }
    foreach corner $pending {
        if {$corner ni [lmap result $results {lindex $result 0}]} {
            incr failed
            lappend lines "FAIL signoff/pending lists lutrim:timing:$corner, which the timing run does not have"
        }
    }
    return [list $failed $lines]
}

proc ::lutrim::counter::timing {} {
    variable routed
    variable too_fast
    ::lutrim::need_tools {iverilog vvp}
    ::lutrim::kit::check
    set folder [::lutrim::path build counter timing]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder tspc_counter.v]
    ::lutrim::char::write $netlist [::lutrim::timing::plain_netlist \
        [::lutrim::read_file "routed counter netlist" [::lutrim::path {*}$routed]]]
    set results {}
    foreach corner {tt ss} {
        set derated [::lutrim::path build counter tspc_counter_$corner.sdf]
        set text [::lutrim::read_file "derated SDF (bin/lutrim counter sdf)" $derated]
        set report [::lutrim::path build counter tspc_counter_$corner.sta]
        lassign [::lutrim::timing::min_period [::lutrim::read_file "derated timing report (bin/lutrim counter sdf)" $report]] minimum
        # a negative setup would lengthen the period, which Icarus's zero setup already covers
        set setup [expr {max(0.0, [::lutrim::timing::largest_setup $text])}]
        set sdf [file join $folder $corner.sdf]
        ::lutrim::char::write $sdf [::lutrim::timing::icarus_sdf $text]
        set clock [expr {1e3 * ([::lutrim::timing::design_period $corner] - $setup)}]
        set missed [gate_wrong $folder $corner $netlist $clock $sdf]
        set fast [expr {1e3 * $too_fast * $minimum}]
        set fast_missed [gate_wrong $folder ${corner}_fast $netlist $fast $sdf]
        lappend results [list $corner $clock $missed [expr {1e3 * $minimum}] $fast $fast_missed]
    }
    set pending [timing_open [::lutrim::read_file "pending list" [::lutrim::path signoff pending]]]
    lassign [timing_verdict $results $pending] failed lines
    foreach line $lines {
        puts $line
    }
    if {$failed} {
        ::lutrim::fail "$failed of the gate-level timing items failed"
    }
}
