package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

set cases [file join $::sandbox::root tests cases timing]
set scratch [file join $::sandbox::root build tests timing.[pid]]
file mkdir $scratch

# a kit of one cell netlist, so that the decks name a PDK_ROOT of their own
set kit [file join $scratch kit]
sandbox::write [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
    [sandbox::read [file join $cases stdcell.spice]]
set ::env(PDK_ROOT) $kit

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

proc case {name} {
    return [sandbox::read [file join $::cases $name]]
}

# lines of a text that hold one of the words, trimmed
proc lines_with {text args} {
    set found {}
    foreach line [split $text \n] {
        foreach word $args {
            if {[string first $word $line] >= 0} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# tools answered at the Tcl level: exec and auto_execok are shadowed in the calling namespace
# and kit::check is replaced, for one script only
proc with_tools {namespace script} {
    set ::commands {}
    # the tool check lives in ::lutrim (need_tools)
    proc ::lutrim::auto_execok {name} {
        return [expr {$name in $::missing_tools ? "" : "/stub/$name"}]
    }
    proc ${namespace}::exec {args} {
        return [stub_exec {*}$args]
    }
    rename ::lutrim::kit::check ::saved_kit_check
    proc ::lutrim::kit::check {} {
        return [file join $::env(PDK_ROOT) ihp-sg13g2]
    }
    set status [catch {uplevel 1 $script} result]
    rename ::lutrim::auto_execok ""
    rename ${namespace}::exec ""
    rename ::lutrim::kit::check ""
    rename ::saved_kit_check ::lutrim::kit::check
    if {$status} {
        return -code error $result
    }
    return $result
}
set missing_tools {}

# iverilog fails with ::compile when it is set, and vvp and openroad answer with the
# {status text} of ::outputs under the program's or the script's name
proc stub_exec {args} {
    lappend ::commands $args
    set words $args
    if {[lindex $words 0] eq "env"} {
        set words [lrange $words [lsearch -exact $words openroad] end]
    }
    switch -- [lindex $words 0] {
        iverilog {
            if {$::compile ne ""} {
                error $::compile
            }
            return ""
        }
        vvp - openroad {
            set name [file rootname [file tail [lindex $words end-1]]]
            lassign [dict get $::outputs $name] status text
            if {$status} {
                error $text
            }
            return $text
        }
    }
    error "no stub for [lindex $words 0]"
}
set compile ""
set outputs {}

# rise lines of Icarus: every N from 33 down to 4 for two output periods, starting past the
# warmup, with the N in odd counting the input edges given there
proc vvp_log {{odd {}}} {
    set edge 100
    set lines {}
    for {set value 33} {$value >= 4} {incr value -1} {
        set step [expr {[dict exists $odd $value] ? [dict get $odd $value] : $value}]
        foreach period {1 2} {
            lappend lines "rise $edge [expr {$value & 31}]"
            incr edge $step
        }
    }
    lappend lines "rise $edge 4" "/work/build/counter/timing/tt.v:59: \$finish called at 262400000 (1fs)"
    return [join $lines \n]\n
}

# a scratch tree with the routed counter's files that lutrim counter sdf and timing read
proc counter_root {name {pending ""}} {
    set root [file join $::scratch $name]
    file mkdir [file join $root build counter] [file join $root signoff]
    sandbox::write [file join $root runs counter_derate.csv] [case derate.csv]
    sandbox::write [file join $root build counter tspc_counter.v] [case block.v]
    foreach corner {tt ss} {
        sandbox::write [file join $root build counter tspc_counter_$corner.sdf] [case block.sdf]
        sandbox::write [file join $root build counter tspc_counter_$corner.sta] \
            "Startpoint: exit\[0\].flop_n\nprescaler period_min = 0.37 fmax = 2717.39\n"
    }
    sandbox::write [file join $root signoff pending] "# open items\n$pending"
    return $root
}

# design period and corners

test timing-design-period {two periods of the design input frequency, and no period at an unknown corner} -body {
    list [::lutrim::timing::design_period tt] [format %.4f [::lutrim::timing::design_period ss]] \
        [fails {::lutrim::timing::design_period fh}] [fails {::lutrim::timing::corner_settings fh}]
} -result {0.4 0.6667 {1 {no design frequency of the counter at corner fh}} {1 {no corner fh among tt, ss}}}

test timing-header {the kit's models, temperature and supply of the corner} -body {
    ::lutrim::timing::header ss
} -result [list ".lib [file join $kit ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_ss" ".temp 125" ".param vdd = 1.08"]

# OpenROAD

test timing-openroad-settings {the script runs with the root, corner, period and clock slew in its environment} -body {
    set outputs {sdf {0 {[INFO ORD-0030] Using 1 thread(s).}}}
    with_tools ::lutrim::timing {::lutrim::timing::openroad sdf.tcl tt 0.4 {LUTRIM_SDF /tmp/x.sdf}}
    lindex $commands 0
} -result [list env LUTRIM_ROOT=[file normalize $::sandbox::root] LUTRIM_CORNER=tt LUTRIM_PERIOD=0.4 LUTRIM_CLOCK_SLEW=0.01 \
    LUTRIM_SDF=/tmp/x.sdf openroad -exit -no_init -threads 1 [file join $::sandbox::root flow counter sdf.tcl] 2>@1]

test timing-openroad-errors {an error line, an STA warning, a failed run, a missing script and no openroad fail} -body {
    set results {}
    foreach output [list {0 "ok\n\[ERROR STA-1] no liberty"} {0 "\[WARNING STA-0366] clock CLK not found"} {1 "Segmentation fault\n"}] {
        set outputs [list sdf $output]
        lappend results [lindex [fails {with_tools ::lutrim::timing {::lutrim::timing::openroad sdf.tcl tt 0.4}}] 1]
    }
    lappend results [lindex [fails {with_tools ::lutrim::timing {::lutrim::timing::openroad none.tcl tt 0.4}}] 1]
    set missing_tools openroad
    lappend results [lindex [fails {with_tools ::lutrim::timing {::lutrim::timing::openroad sdf.tcl tt 0.4}}] 1]
    set missing_tools {}
    set results
} -result {{openroad on flow/counter/sdf.tcl at tt: [ERROR STA-1] no liberty} {openroad on flow/counter/sdf.tcl at tt: [WARNING STA-0366] clock CLK not found} {openroad failed on flow/counter/sdf.tcl at tt: Segmentation fault} {no OpenROAD script flow/counter/none.tcl} {openroad not found on PATH}}

# the minimum period of report_clock_min_period

test timing-min-period {the period comes from fmax, which has more digits} -body {
    lassign [::lutrim::timing::min_period "[case path_tt.sta]\nprescaler period_min = 0.37 fmax = 2717.39\n"] period fmax
    list [format %.6f $period] $fmax
} -result {0.368000 2717.39}

test timing-min-period-garbled {no line, two lines and a zero fmax fail} -body {
    set line "prescaler period_min = 0.37 fmax = 2717.39"
    list [fails {::lutrim::timing::min_period [case path_tt.sta]}] \
        [fails {::lutrim::timing::min_period $line\n$line\n}] \
        [fails {::lutrim::timing::min_period "prescaler period_min = 0.37 fmax = 0.0"}] \
        [fails {::lutrim::timing::min_period "prescaler period_min = 0.37 fmax = n/a"}]
} -result {{1 {0 lines 'CLOCK period_min = X fmax = Y' in the timing report, one expected}} {1 {2 lines 'CLOCK period_min = X fmax = Y' in the timing report, one expected}} {1 {the timing report gives no positive fmax}} {1 {0 lines 'CLOCK period_min = X fmax = Y' in the timing report, one expected}}}

# the worst path of report_checks

test timing-read-path {start, end, setup and the points of launch and capture} -body {
    set path [::lutrim::timing::read_path [case path_tt.sta]]
    list [dict get $path start] [dict get $path end] [dict get $path setup] \
        [llength [dict get $path launch]] [llength [dict get $path capture]] \
        [lindex [dict get $path launch] 0] [lindex [dict get $path launch] 6] [lindex [dict get $path capture] end]
} -result {{exit[0].flop_n} {stage[1].flop} 0.0056 12 6 {CLK ^ 0.0000 0.0100 0.0185 in CLK port 0.0000} {{exit[0].flop_n/Q} v 0.3776 0.0689 0.0197 tspc_dff_1 {last_n[0]} output 0.2333} {{stage[1].flop/CLK} ^ 0.5443 0.0190 {} tspc_dff_1 clknet_2_0__leaf_CLK input 0.0011}}

test timing-read-path-garbled {no setup, no start point, a word for a number and a pin without its cell fail} -body {
    set text [case path_tt.sta]
    list [fails {::lutrim::timing::read_path [string map {"library setup time" "setup"} $text]}] \
        [fails {::lutrim::timing::read_path [string map {Startpoint: From:} $text]}] \
        [fails {::lutrim::timing::read_path [string map {"0.0665    0.0680" "0.06x5    0.0680"} $text]}] \
        [fails {::lutrim::timing::read_path [string map {"clkbuf_0_CLK/X (sg13g2_buf_16)" "clkbuf_0_CLK/X sg13g2_buf_16"} $text]}]
} -result {{1 {the timing report gives no library setup time}} {1 {the timing report names no start or end point}} {1 {timing report line 14 holds '0.06x5', not a number}} {1 {timing report line 14 has no cell after the pin: 0.0740    0.0319    0.0665    0.0680 ^ clkbuf_0_CLK/X sg13g2_buf_16}}}

# a point's edge mark stands between its numbers and its pin; a line that begins with the mark
# is read as no point, and must fail rather than drop the point from the path
test timing-read-path-edge-first {a line whose first word is its edge mark fails, with or without numbers after it} -body {
    set text [case path_tt.sta]
    set rising "             0.0100    0.0015    0.0015 ^ clkbuf_0_CLK/A (sg13g2_buf_16)"
    set falling "   0.0197    0.0689    0.2333    0.3776 v exit\[0\].flop_n/Q (tspc_dff_1)"
    list [fails {::lutrim::timing::read_path [string map [list $rising "^ clkbuf_0_CLK/A (sg13g2_buf_16)"] $text]}] \
        [fails {::lutrim::timing::read_path [string map [list $rising "^ 0.0100    0.0015    0.0015 clkbuf_0_CLK/A (sg13g2_buf_16)"] $text]}] \
        [fails {::lutrim::timing::read_path [string map [list $falling "v 0.0197    0.0689    0.2333    0.3776 exit\[0\].flop_n/Q (tspc_dff_1)"] $text]}]
} -result {{1 {timing report line 13 begins with its edge mark: ^ clkbuf_0_CLK/A (sg13g2_buf_16)}} {1 {timing report line 13 begins with its edge mark: ^ 0.0100    0.0015    0.0015 clkbuf_0_CLK/A (sg13g2_buf_16)}} {1 {timing report line 20 begins with its edge mark: v 0.0197    0.0689    0.2333    0.3776 exit[0].flop_n/Q (tspc_dff_1)}}}

test timing-arcs {clock to the launching flop, its clock-to-Q, each gate and the capture clock, by hand} -body {
    lmap arc [::lutrim::timing::arcs [::lutrim::timing::read_path [case path_tt.sta]]] {
        lset arc 5 [format %.4f [lindex $arc 5]]
    }
} -result {{{clock to exit[0].flop_n} clock CLK clknet_2_0__leaf_CLK ^ 0.1443 0.0191 tspc_dff_1 {exit[0].flop_n/CLK} {}} {{exit[0].flop_n clock to Q} flop clknet_2_0__leaf_CLK {last_n[0]} v 0.2333 0.0689 tspc_dff_1 {} 0.0197 {}} {{stage[1].inner.shift A to Y} gate {last_n[0]} {stage[1].shift_n} ^ 0.0608 0.0347 sg13g2_nand2_1 {stage[1].inner.shift/A} 0.0034 0.0689} {{stage[1].inner.pick B to Y} gate {stage[1].shift_n} {stage[1].next} v 0.0789 0.0442 sg13g2_nand2_1 {stage[1].inner.pick/B} 0.0052 0.0347} {{clock to stage[1].flop} clock CLK clknet_2_0__leaf_CLK ^ 0.1443 0.0190 tspc_dff_1 {stage[1].flop/CLK} {}}}

test timing-arcs-garbled {a path with no flip-flop clock pin and a capture clock that reaches none fail} -body {
    set path [::lutrim::timing::read_path [case path_tt.sta]]
    set launch [lmap point [dict get $path launch] {string map {/CLK /CK} $point}]
    set capture [lrange [dict get $path capture] 0 end-1]
    list [fails {::lutrim::timing::arcs [dict replace $path launch $launch]}] \
        [fails {::lutrim::timing::arcs [dict replace $path capture $capture]}]
} -result {{1 {the path reaches no flip-flop's CLK pin}} {1 {the capture clock does not run from a port to a CLK pin}}}

# netlists and wiring

test timing-node {the routed block's net names as Magic's flattened nodes} -body {
    lmap net {{stage[1].inner.shift} {last_n[0]} clknet_2_0__leaf_CLK} {::lutrim::timing::node $net}
} -result {stage_1_inner_shift last_n_0 clknet_2_0__leaf_CLK}

test timing-flatten {the subcircuit lines go and bus bits become plain names} -body {
    list [::lutrim::timing::flatten ".subckt tspc_counter CLK N\[0\] VDD\nX0 N\[0\] last_n\[3\] VDD nand\n.ends\n"] \
        [fails {::lutrim::timing::flatten ".subckt tspc_other CLK\n.ends\n"}]
} -result [list "\nX0 N_0 last_n_3 VDD nand\n\n" {1 {the extracted counter has no subcircuit tspc_counter}}]

test timing-wire-caps {each capacitor counts on both of its nodes, and a value with a unit fails} -body {
    set caps [::lutrim::timing::wire_caps "Cw0 00 CLK 9.89e-18\nCw1 CLK N_0 1.0e-17\nX1 a b c\n"]
    list [lsort -stride 2 $caps] [fails {::lutrim::timing::wire_caps "Cw0 00 CLK 9.89f\n"}]
} -result {{00 9.89e-18 clk 1.989e-17 n_0 1e-17} {1 {capacitor 'Cw0 00 CLK 9.89f' has no value in farad}}}

# three nets of a SPEF in OpenROAD's form, the escapes as it writes them
set spef {*SPEF "ieee 1481-1999"
*DESIGN "tspc_counter"
*NAME_MAP
*1 CLK
*2 stage\[1\]\.next
*3 last_n\[0\]

*D_NET *1 0.00645313
*CONN
*END

*D_NET *2 0.0052
*END

*D_NET *3 0.0197
*END
}

test timing-spef-caps {each net's total by its name, with the escapes dropped} -body {
    ::lutrim::timing::spef_caps $spef
} -result {CLK 0.00645313 {stage[1].next} 0.0052 {last_n[0]} 0.0197}

test timing-spef-garbled {a net with no name, a garbled total and a file with no net fail} -body {
    set text $spef
    list [fails {::lutrim::timing::spef_caps [string map {"*D_NET *3" "*D_NET *9"} $text]}] \
        [fails {::lutrim::timing::spef_caps [string map {0.0197 0.0197pF} $text]}] \
        [fails {::lutrim::timing::spef_caps "*NAME_MAP\n*1 CLK\n"}]
} -result {{1 {SPEF net *9 has no name or no capacitance}} {1 {SPEF net *3 has no name or no capacitance}} {1 {the SPEF holds no net}}}

# decks

test timing-path-deck {the routed counter at the tt design period with a 10 ps clock ramp and N at 32} -body {
    set deck [::lutrim::timing::path_deck tt /tmp/flat.spice {CLK last_n_0} /tmp/tt.txt]
    lines_with $deck vclock vn .save tran wrdata
} -result {{vclock CLK 0 pulse(0 {vdd} 0.4n 0.0166667n 0.0166667n 0.183333n 0.4n)} {vn0 N_0 0 0} {vn1 N_1 0 0} {vn2 N_2 0 0} {vn3 N_3 0 0} {vn4 N_4 0 0} {.save v(CLK) v(last_n_0)} {tran 1p 16n 0 5p} {wrdata /tmp/tt.txt v(CLK) v(last_n_0)}}

test timing-gate-deck {a NAND alone: the other input high, the input against the output edge, the STA load} -body {
    set deck [::lutrim::timing::gate_deck tt sg13g2_nand2_1 B v 0.0347 0.0052 /tmp/gate.txt]
    lines_with $deck vin vside xgate cload
} -result {{vin in 0 pwl(0 0 0.1n 0 0.157833n {vdd})} {vside side 0 {vdd}} {xgate out side in VDD VSS sg13g2_nand2_1} {cload out 0 0.0052p}}

test timing-gate-deck-nor {a NOR's other input is low and a rising output takes a falling input} -body {
    set deck [::lutrim::timing::gate_deck ss sg13g2_nor2_1 A ^ 0.06 0.002 /tmp/gate.txt]
    lines_with $deck vin vside xgate
} -result {{vin in 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)} {vside side 0 0} {xgate out in side VDD VSS sg13g2_nor2_1}}

test timing-gate-deck-unknown {an inverter has no passing level and a cell the kit lacks fails} -body {
    list [fails {::lutrim::timing::gate_deck tt sg13g2_inv_1 A ^ 0.03 0.002 /tmp/gate.txt}] \
        [fails {::lutrim::timing::gate_deck tt sg13g2_nand3_1 A ^ 0.03 0.002 /tmp/gate.txt}]
} -result {{1 {no passing level of sg13g2_inv_1's other inputs}} {1 {the kit's netlist has no sg13g2_nand3_1}}}

# ngspice data

test timing-read-data {wrdata columns as one time list and a value list for each vector} -body {
    ::lutrim::timing::read_data [scratch_file two.txt "0 1.2 0 0\n1e-10 0.6 1e-10 0.1\n\n2e-10 0 2e-10 1.2\n"] 2
} -result {{0 1e-10 2e-10} {{1.2 0.6 0} {0 0.1 1.2}}}

test timing-read-data-garbled {a missing file, a short line, nan, inf and a single line fail} -body {
    list [fails {::lutrim::timing::read_data [file join $scratch none.txt] 2}] \
        [fails {::lutrim::timing::read_data [scratch_file short.txt "0 1 0\n1 1 1 1\n"] 2}] \
        [fails {::lutrim::timing::read_data [scratch_file word.txt "0 1 0 0\n1 nan 1 1\n"] 2}] \
        [fails {::lutrim::timing::read_data [scratch_file infinite.txt "0 1 0 0\n1 1 1 -inf\n"] 2}] \
        [fails {::lutrim::timing::read_data [scratch_file single.txt "0 1 0 0\n"] 2}]
} -match glob -result {{1 {no ngspice data *none.txt}} {1 {*short.txt line 1 has 3 columns, not 4}} {1 {*word.txt line 2 holds 'nan', not a number}} {1 {*infinite.txt line 2 holds '-inf', not a number}} {1 {*single.txt holds no waveform}}}

test timing-crossings {rising and falling crossings interpolated between samples, by hand} -body {
    set times {0 1 2 3 4}
    set values {0 1 0.2 0.2 1}
    list [::lutrim::timing::crossings $times $values 0.5 ^] [::lutrim::timing::crossings $times $values 0.5 v]
} -result {{0.5 3.375} 1.625}

test timing-slew {the 20 to 80 % time around an edge, and no whole edge fails} -body {
    set times {0 1e-9 2e-9 3e-9}
    list [format %.1f [expr {1e12 * [::lutrim::timing::slew_at $times {0 0 1.2 1.2} 1.2 ^ 1.5e-9]}]] \
        [format %.1f [expr {1e12 * [::lutrim::timing::slew_at $times {1.2 1.2 0 0} 1.2 v 1.5e-9]}]] \
        [fails {::lutrim::timing::slew_at $times {0 0 0.6 0.6} 1.2 ^ 1.5e-9}]
} -result {600.0 600.0 {1 {no whole edge around 1.5e-09 s}}}

# measured arcs on a made-up path: CLK to the flop clock ck, ck to q, q through a gate to y

proc wave {level edges} {
    set values {}
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 1e-11}]
        set value $level
        foreach {middle direction} $edges {
            set from [expr {$direction eq "^" ? 0.0 : 1.0}]
            set begin [expr {$middle - 5e-11}]
            if {$time <= $begin} {
                break
            }
            if {$time >= $middle + 5e-11} {
                set value [expr {1.0 - $from}]
                continue
            }
            set value [expr {$from + (1.0 - 2 * $from) * ($time - $begin) / 1e-10}]
            break
        }
        lappend values $value
    }
    return $values
}

proc measured {second y {flop {3.5e-10 v}}} {
    set times {}
    for {set step 0} {$step <= 300} {incr step} {
        lappend times [expr {$step * 1e-11}]
    }
    set clock [list 1e-10 ^ 6e-10 v $second ^ 1.6e-9 v 2.1e-9 ^ 2.6e-9 v]
    set leaf [lmap {time edge} $clock {list [expr {$time + 5e-11}] $edge}]
    set columns [list [wave 0 $clock] [wave 0 [concat {*}$leaf]] [wave 1 $flop] [wave 0 $y]]
    set arcs {{{clock to flop} clock CLK ck ^} {{flop clock to Q} flop ck q v} {{gate A to Y} gate q y ^} {{clock to capture} clock CLK ck ^}}
    set found [::lutrim::timing::measure $arcs $times $columns {CLK ck q y} 1.0 1e-9]
    return [lmap arc $found {lmap value $arc {format %.1f [expr {1e12 * $value}]}}]
}

test timing-measure {each arc's delay and slew in ps, by hand} -body {
    measured 1.1e-9 {4.5e-10 ^}
} -result {{50.0 60.0} {200.0 60.0} {100.0 60.0} {50.0 60.0}}

test timing-measure-period {an arc 0.99 of a period after the one before is taken, 1.01 is not} -body {
    list [lindex [measured 1.1e-9 {1.34e-9 ^}] 2] [fails {measured 1.1e-9 {1.36e-9 ^}}]
} -result {{990.0 60.0} {1 {the path never switched in ngspice as the static timing has it}}}

test timing-measure-capture {a capture edge 0.24 of a period early or late is found, 0.26 is not} -body {
    list [lindex [measured 1.34e-9 {4.5e-10 ^}] 3] [lindex [measured 0.86e-9 {4.5e-10 ^}] 3] \
        [fails {measured 1.36e-9 {4.5e-10 ^}}] [fails {measured 0.84e-9 {4.5e-10 ^}}]
} -result {{50.0 60.0} {50.0 60.0} {1 {no capture edge one period after the launch}} {1 {no capture edge one period after the launch}}}

test timing-measure-latest {of two launches that both switch the path, the later one is measured} -body {
    measured 1.1e-9 {4.5e-10 ^ 1.2e-9 v 1.5e-9 ^} {3.5e-10 v 1.0e-9 ^ 1.35e-9 v}
} -result {{50.0 60.0} {200.0 60.0} {150.0 60.0} {50.0 60.0}}

test timing-gate-delay {the kit gate alone, from the falling input's middle to the rising output's, by hand} -body {
    set lines {}
    foreach {time in out} {0 1 0 100e-12 1 0 160e-12 0.4 0 200e-12 0 0.4 260e-12 0 1 300e-12 0 1} {
        lappend lines "$time $in $time $out"
    }
    set path [scratch_file gate.txt [join $lines \n]\n]
    list [format %.1f [expr {1e12 * [::lutrim::timing::gate_delay $path 1.0 ^]}]] \
        [fails {::lutrim::timing::gate_delay $path 1.0 v}]
} -match glob -result {60.0 {1 {the kit gate alone did not switch in *gate.txt}}}

test timing-check-log {an error, a step too small and a log without a circuit fail} -body {
    list [fails {::lutrim::timing::check_log [scratch_file good.log "Circuit: * path\nNote: done\n"]}] \
        [fails {::lutrim::timing::check_log [scratch_file error.log "Circuit: * path\nError: no such vector v(x)\n"]}] \
        [fails {::lutrim::timing::check_log [scratch_file step.log "Circuit: * path\ndoAnalyses: TRAN:  Timestep too small\n"]}] \
        [fails {::lutrim::timing::check_log [scratch_file empty.log "\n"]}]
} -result {{0 {}} {1 {ngspice log line 2: Error: no such vector v(x)}} {1 {ngspice log line 2: doAnalyses: TRAN:  Timestep too small}} {1 {ngspice read no circuit}}}

# derate factors from the comparison

proc report_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {$line eq "" || [string match #* $line] || [string match corner,* $line]} {
            continue
        }
        lappend rows [split $line ,]
    }
    return $rows
}

test timing-factors {the committed comparison gives the committed factors} -body {
    expr {[::lutrim::timing::factors [report_rows [case paths.csv]]] eq [report_rows [case derate.csv]]}
} -result 1

test timing-factors-order {the arc with the largest share sets its class, in either order of the rows} -body {
    set rows {{tt slow gate 110.0 100.0} {tt fast gate 105.0 100.0} {tt q flop 100.0 100.0} {tt clk clock 90.0 100.0}}
    list [lindex [::lutrim::timing::factors $rows] 1] [lindex [::lutrim::timing::factors [lreverse $rows]] 1]
} -result {{tt gate 1.100 slow 110.0 100.0} {tt gate 1.100 slow 110.0 100.0}}

test timing-factors-floor {a ratio of 1.001 stands and one of 0.999 becomes 1} -body {
    lmap factor [::lutrim::timing::factors {{tt q flop 100.1 100.0} {tt a gate 99.9 100.0} {tt clk clock 100.0 100.0}}] {
        lrange $factor 1 2
    }
} -result {{flop 1.001} {gate 1.000} {clock 1.000}}

test timing-factors-garbled {a class with no arc, a missing delay and a zero STA delay fail} -body {
    list [fails {::lutrim::timing::factors {{tt q flop 100 100} {tt a gate 100 100}}}] \
        [fails {::lutrim::timing::factors {{tt q flop "" 100} {tt a gate 100 100} {tt c clock 100 100}}}] \
        [fails {::lutrim::timing::factors {{tt q flop 100 0} {tt a gate 100 100} {tt c clock 100 100}}}]
} -result {{1 {no clock arc on the path at tt}} {1 {arc q at tt has no positive delays: '' and '100'}} {1 {arc q at tt has no positive delays: '100' and '0'}}}

test timing-read-derate {the committed factors by corner and class} -body {
    ::lutrim::timing::read_derate [file join $cases derate.csv]
} -result {tt {flop 1.000 gate 1.126 clock 1.000} ss {flop 1.000 gate 1.171 clock 1.000}}

test timing-read-derate-floor {a factor of exactly 1 passes and 0.999 fails} -body {
    set header "corner,class,factor,arc,ngspice_ps,sta_ps\n"
    list [::lutrim::timing::read_derate [scratch_file one.csv "${header}tt,flop,1.0,q,1,1\n"]] \
        [fails {::lutrim::timing::read_derate [scratch_file below.csv "${header}tt,flop,0.999,q,1,1\n"]}]
} -match glob -result {{tt {flop 1.0}} {1 {*/below.csv line 2: factor 0.999 is below 1, which would make the gate-level timing optimistic}}}

test timing-read-derate-garbled {a missing file, no header, an unknown class, a word, inf and a twice given factor fail} -body {
    set header "corner,class,factor,arc,ngspice_ps,sta_ps\n"
    list [fails {::lutrim::timing::read_derate [file join $scratch none.csv]}] \
        [fails {::lutrim::timing::read_derate [scratch_file bare.csv "tt,flop,1.0,q,1,1\n"]}] \
        [fails {::lutrim::timing::read_derate [scratch_file class.csv "${header}tt,wire,1.1,q,1,1\n"]}] \
        [fails {::lutrim::timing::read_derate [scratch_file word.csv "${header}tt,gate,high,q,1,1\n"]}] \
        [fails {::lutrim::timing::read_derate [scratch_file infinite.csv "${header}tt,gate,inf,q,1,1\n"]}] \
        [fails {::lutrim::timing::read_derate [scratch_file twice.csv "${header}tt,gate,1.1,a,1,1\ntt,gate,1.2,b,1,1\n"]}]
} -match glob -result {{1 {no derate factors (bin/lutrim counter paths) *none.csv}} {1 {*bare.csv line 1 is not the header corner,class,factor,...}} {1 {*class.csv line 2: unknown class 'wire'}} {1 {*word.csv line 2: factor 'high' is not a number}} {1 {*infinite.csv line 2: factor 'inf' is not a number}} {1 {*twice.csv: tt gate given twice}}}

test timing-corner-factors {one corner's factors, and a missing class or corner fails} -body {
    set factors [::lutrim::timing::read_derate [file join $cases derate.csv]]
    list [::lutrim::timing::corner_factors $factors ss] \
        [fails {::lutrim::timing::corner_factors [dict unset factors tt clock] tt}] \
        [fails {::lutrim::timing::corner_factors $factors ff}]
} -result {{flop 1.000 gate 1.171 clock 1.000} {1 {no derate factor for clock at tt}} {1 {no derate factor for flop at ff}}}

# SDF reading

test timing-sdf-parse {the tree of a small file and its text back} -body {
    set tree [::lutrim::timing::sdf_parse "(DELAYFILE (DESIGN \"a b\") (CELL (INSTANCE x\\\[0\\\])))"]
    list $tree [::lutrim::timing::head [lindex $tree 2]] [::lutrim::timing::sdf_text [lindex $tree 2]]
} -result {{list {atom DELAYFILE} {list {atom DESIGN} {atom {"a b"}}} {list {atom CELL} {list {atom INSTANCE} {atom {x\[0\]}}}}} DESIGN {(DESIGN "a b")}}

test timing-sdf-parse-garbled {an open quote, a stray or missing parenthesis and two top nodes fail} -body {
    list [fails {::lutrim::timing::sdf_parse "(DELAYFILE (DESIGN \"tspc))"}] \
        [fails {::lutrim::timing::sdf_parse "(DELAYFILE))"}] \
        [fails {::lutrim::timing::sdf_parse "(DELAYFILE (CELL"}] \
        [fails {::lutrim::timing::sdf_parse "(DELAYFILE) (DELAYFILE)"}] \
        [fails {::lutrim::timing::sdf_parse "(CELL)"}]
} -result {{1 {SDF: unreadable text at character 18}} {1 {SDF: a closing parenthesis at character 11 has no opening one}} {1 {SDF: 2 parentheses left open}} {1 {SDF: the file is not one DELAYFILE}} {1 {SDF: the file is not one DELAYFILE}}}

proc value {text} {
    ::lutrim::timing::sdf_value [list list [list atom $text]]
}

test timing-sdf-value {the largest number of a triple, in either order, or the one number} -body {
    list [value 0.0013::0.0016] [value 0.0016::0.0013] [value -0.0627::-0.0583] [value 0.1:0.3:0.2] [value 0.25]
} -result {0.0016 0.0016 -0.0583 0.3 0.25}

test timing-sdf-value-garbled {two fields, no number and a word fail} -body {
    list [fails {value 0.1:0.2}] [fails {value ::}] [fails {value 0.1::n}] \
        [fails {::lutrim::timing::sdf_value {list {atom 0.1} {atom 0.2}}}]
} -result {{1 {SDF: '0.1:0.2' is no delay value}} {1 {SDF: a delay value holds no number}} {1 {SDF: '0.1::n' holds 'n', not a number}} {1 {SDF: a delay value is not one number or one triple}}}

test timing-port-path {the last unescaped divider splits instance from pin} -body {
    list [::lutrim::timing::port_path {exit\[0\]\.pick_n/B1} /] [::lutrim::timing::port_path {N[1]} /] \
        [::lutrim::timing::port_path {stage\[1\]\.flop.CLK} .] [::lutrim::timing::port_path {a\/b/Y} /]
} -result {{{exit[0].pick_n} B1} {{} {N[1]}} {{stage[1].flop} CLK} {a/b Y}}

test timing-divider {slash, dot by default, and anything else fails} -body {
    list [::lutrim::timing::divider [::lutrim::timing::sdf_parse "(DELAYFILE (DIVIDER /))"]] \
        [::lutrim::timing::divider [::lutrim::timing::sdf_parse "(DELAYFILE (DESIGN x))"]] \
        [fails {::lutrim::timing::divider [::lutrim::timing::sdf_parse "(DELAYFILE (DIVIDER |))"]}]
} -result {/ . {1 {SDF: divider '|' is neither . nor /}}}

test timing-cell-class {the flop, the clock tree buffers and the other kit gates} -body {
    list [::lutrim::timing::cell_class tspc_dff_1 {exit[0].flop_n}] [::lutrim::timing::cell_class sg13g2_buf_16 clkbuf_2_0__f_CLK] \
        [::lutrim::timing::cell_class sg13g2_buf_1 fanout1] [fails {::lutrim::timing::cell_class dff_other flop}]
} -result {flop clock gate {1 {SDF: no arc class for cell dff_other (flop)}}}

test timing-sdf-cells {cells by index, and a cell with no type or a file with no cell fails} -body {
    list [::lutrim::timing::sdf_cells [::lutrim::timing::sdf_parse [case block.sdf]]] \
        [fails {::lutrim::timing::sdf_cells [::lutrim::timing::sdf_parse "(DELAYFILE (CELL (INSTANCE x)))"]}] \
        [fails {::lutrim::timing::sdf_cells [::lutrim::timing::sdf_parse "(DELAYFILE (DESIGN x))"]}]
} -result {{{12 tspc_counter {}} {13 sg13g2_buf_16 clkbuf_0_CLK} {14 tspc_dff_1 {exit[0].flop_n}} {15 sg13g2_nand2b_2 _08_} {16 sg13g2_a22oi_1 {exit[0].pick_n}}} {1 {SDF: a CELL has no CELLTYPE}} {1 {SDF: no CELL}}}

# derating by class: flop 1.5, gate 1.25 and clock 2, each value the largest of its triple

set scale_factors {flop 1.5 gate 1.25 clock 2.0}

test timing-scale-sdf {every delay times its own class's factor, the checks left alone} -body {
    lines_with [::lutrim::timing::scale_sdf [case block.sdf] $scale_factors] IOPATH INTERCONNECT SETUP HOLD COND
} -result {{(INTERCONNECT CLK clkbuf_0_CLK/A (0.0032:0.0032:0.0032) (0.0030:0.0030:0.0030))} {(INTERCONNECT N[1] _08_/B (0.0015:0.0015:0.0015) (0.0010:0.0010:0.0010))} {(INTERCONNECT clkbuf_0_CLK/X exit\[0\]\.flop_n/CLK (0.0024:0.0024:0.0024) (0.0022:0.0022:0.0022))} {(INTERCONNECT exit\[0\]\.flop_n/Q exit\[0\]\.pick_n/B1 (0.0036:0.0036:0.0036) (0.0033:0.0033:0.0033))} {(INTERCONNECT _08_/Y exit\[0\]\.pick_n/A1 (0.0015:0.0015:0.0015) (0.0010:0.0010:0.0010))} {(INTERCONNECT exit\[0\]\.pick_n/Y exit\[0\]\.flop_n/D (0.0005:0.0005:0.0005) (0.0005:0.0005:0.0005))} {(IOPATH A X (0.1328:0.1328:0.1328) (0.1440:0.1440:0.1440))} {(IOPATH CLK Q (0.3555:0.3555:0.3555) (0.3501:0.3501:0.3501))} {(HOLD (posedge D) (posedge CLK) (0.0913::0.0883))} {(HOLD (negedge D) (posedge CLK) (0.0125::0.0100))} {(SETUP (posedge D) (posedge CLK) (-0.0627::-0.0583))} {(SETUP (negedge D) (posedge CLK) (-0.0064::-0.0035))} {(IOPATH B Y (0.0650:0.0650:0.0650) (0.0975:0.0975:0.0975))} {(IOPATH B1 Y (0.1365:0.1365:0.1365) (0.1115:0.1115:0.1115))} {(COND A1 == 1'b0 && A2 == 1'b1} {(IOPATH B1 Y (0.1225:0.1225:0.1225) (0.1105:0.1105:0.1105))} {(IOPATH A1 Y (0.1225:0.1225:0.1225) (0.1190:0.1190:0.1190))}}

test timing-scale-sdf-unit {factors of 1 keep each delay at the largest of its triple} -body {
    set text [::lutrim::timing::scale_sdf [case block.sdf] {flop 1 gate 1 clock 1}]
    lines_with $text "IOPATH CLK" "_08_/Y"
} -result {{(INTERCONNECT _08_/Y exit\[0\]\.pick_n/A1 (0.0012:0.0012:0.0012) (0.0008:0.0008:0.0008))} {(IOPATH CLK Q (0.2370:0.2370:0.2370) (0.2334:0.2334:0.2334))}}

test timing-scale-sdf-garbled {a missing class, INCREMENT delays, an unknown driver or cell, a block IOPATH and a bad value fail} -body {
    set text [case block.sdf]
    list [fails {::lutrim::timing::scale_sdf $text {flop 1.5 gate 1.25}}] \
        [fails {::lutrim::timing::scale_sdf [string map {ABSOLUTE INCREMENT} $text] $scale_factors}] \
        [fails {::lutrim::timing::scale_sdf [string map {"_08_/Y exit" "_09_/Y exit"} $text] $scale_factors}] \
        [fails {::lutrim::timing::scale_sdf [string map {sg13g2_nand2b_2 nand2b} $text] $scale_factors}] \
        [fails {::lutrim::timing::scale_sdf [string map {"(INTERCONNECT N\[1\] _08_/B" "(IOPATH N\[1\] _08_/B"} $text] $scale_factors}] \
        [fails {::lutrim::timing::scale_sdf [string map {(0.0648::0.0664) (0.0648:0.0664)} $text] $scale_factors}] \
        [fails {::lutrim::timing::scale_sdf [string map {"(INSTANCE _08_)" "(INSTANCE)" "_08_/Y exit" "N\[2\] exit"} $text] $scale_factors}] \
        [fails {::lutrim::timing::scale_sdf [string range $text 0 end-3] $scale_factors}]
} -result {{1 {no derate factor for class clock}} {1 {SDF: INCREMENT delays are not read, only ABSOLUTE}} {1 {SDF: INTERCONNECT from _09_, which is no cell of the file}} {1 {SDF: no arc class for cell nand2b (_08_)}} {1 {SDF: an IOPATH on the block itself}} {1 {SDF: '0.0648:0.0664' is no delay value}} {1 {SDF: cell sg13g2_nand2b_2 has no instance}} {1 {SDF: 1 parentheses left open}}}

test timing-scale-values {an IOPATH with no value and an INTERCONNECT with three fail} -body {
    list [fails {::lutrim::timing::scale_values {list {atom IOPATH} {atom A} {atom Y}} 1.0}] \
        [fails {::lutrim::timing::scale_values [lindex [::lutrim::timing::sdf_parse "(DELAYFILE (INTERCONNECT a b (1) (2) (3)))"] 2] 1.0}]
} -result {{1 {SDF: IOPATH with no delay values}} {1 {SDF: INTERCONNECT with 3 delay values}}}

test timing-largest-setup {the largest SETUP of the file, in either order, and none fails} -body {
    set text [case block.sdf]
    set swapped [string map {-0.0627::-0.0583 -0.0064::-0.0035 -0.0064::-0.0035 -0.0627::-0.0583} $text]
    list [::lutrim::timing::largest_setup $text] [::lutrim::timing::largest_setup $swapped] \
        [::lutrim::timing::largest_setup [string map {-0.0064::-0.0035 0.0110::0.0120} $text]] \
        [fails {::lutrim::timing::largest_setup [string map {SETUP HOLD} $text]}]
} -result {-0.0035 -0.0035 0.0120 {1 {SDF: no SETUP check}}}

# the copies Icarus reads

test timing-icarus-sdf {no checks, no operating conditions, no COND, no N bits, and plain names with a dot} -body {
    set text [::lutrim::timing::icarus_sdf [case block.sdf]]
    list [lines_with $text DIVIDER VOLTAGE PROCESS TEMPERATURE TIMINGCHECK SETUP COND INSTANCE INTERCONNECT IOPATH] \
        [expr {[::lutrim::timing::sdf_parse $text] ne ""}]
} -result {{{(DIVIDER .)} (INSTANCE) {(INTERCONNECT CLK clkbuf_0_CLK.A (0.0013::0.0016) (0.0013::0.0015))} {(INTERCONNECT clkbuf_0_CLK.X exit_0__flop_n.CLK (0.0010::0.0012) (0.0010::0.0011))} {(INTERCONNECT exit_0__flop_n.Q exit_0__pick_n.B1 (0.0020::0.0024) (0.0020::0.0022))} {(INTERCONNECT _08_.Y exit_0__pick_n.A1 (0.0010::0.0012) (0.0008::0.0004))} {(INTERCONNECT exit_0__pick_n.Y exit_0__flop_n.D (0.0004::0.0004) (0.0004::0.0004))} {(INSTANCE clkbuf_0_CLK)} {(IOPATH A X (0.0648::0.0664) (0.0705::0.0720))} {(INSTANCE exit_0__flop_n)} {(IOPATH CLK Q (0.2258::0.2370) (0.2230::0.2334))} {(INSTANCE _08_)} {(IOPATH B Y (0.0518::0.0520) (0.0778::0.0780))} {(INSTANCE exit_0__pick_n)} {(IOPATH B1 Y (0.1042::0.1092) (0.0856::0.0892))} {(IOPATH A1 Y (0.0937::0.0980) (0.0909::0.0952))}} 1}

test timing-without-cond {a COND with no plain IOPATH of its ports beside it fails} -body {
    set text [string map {"(IOPATH B1 Y (0.1042::0.1092) (0.0856::0.0892))" ""} [case block.sdf]]
    fails {::lutrim::timing::icarus_sdf $text}
} -result {1 {SDF: a COND on B1 to Y has no plain IOPATH beside it}}

test timing-without-cond-block {a block of another kind stays, and only bits of N lose their INTERCONNECT} -body {
    set delay [lindex [::lutrim::timing::sdf_parse "(DELAYFILE (DELAY (INCREMENT (IOPATH A Y (1))) (ABSOLUTE (INTERCONNECT N\[1\] a/B (1)) (INTERCONNECT NN\[1\] a/B (2)) (INTERCONNECT N a/B (3)))))"] 2]
    ::lutrim::timing::sdf_text [::lutrim::timing::without_cond $delay]
} -result "(DELAY\n (INCREMENT\n  (IOPATH A Y (1))\n )\n (ABSOLUTE\n  (INTERCONNECT NN\[1\] a/B (2))\n  (INTERCONNECT N a/B (3))\n )\n)"

test timing-plain-netlist {escaped names become word characters, the others stay} -body {
    set text [::lutrim::timing::plain_netlist [case block.v]]
    lines_with $text wire tspc_dff_1 .Q .D .B1 .A2
} -result {{wire _07_;} {wire clknet_0_CLK;} {wire exit_0__next_n ;} {wire last_n_0_ ;} {tspc_dff_1 exit_0__flop_n  (.Q(last_n_0_ ),} {.D(exit_0__next_n ));} {tspc_dff_1 swallow (.Q(MC),} {.D(_07_));} {.A2(N[1]),} {.B1(last_n_0_ ),}}

test timing-plain-netlist-clash {two names with the same plain form, or a plain form already used, fail} -body {
    set text [case block.v]
    list [fails {::lutrim::timing::plain_netlist [string map {"wire _07_;" "wire \\last_n(0) ;"} $text]}] \
        [fails {::lutrim::timing::plain_netlist [string map {"wire _07_;" "wire last_n_0_;"} $text]}]
} -result {{1 {two escaped names of the routed netlist become the same plain name}} {1 {the routed netlist already has a name last_n_0_}}}

# lutrim counter sdf, with OpenROAD answered at the Tcl level

test timing-sdf-command {each corner's SDF derated by its own factors, its report and its line} -setup {
    set root [counter_root sdf]
    set ::lutrim::root $root
    rename ::lutrim::timing::openroad ::saved_openroad
    proc ::lutrim::timing::openroad {script corner period {more {}}} {
        lappend ::commands [list $script $corner [format %.4g $period]]
        if {$script eq "sdf.tcl"} {
            sandbox::write [dict get $more LUTRIM_SDF] [case block.sdf]
            return ""
        }
        return "prescaler period_min = 0.37 fmax = 2717.39\n"
    }
    set commands {}
} -body {
    ::lutrim::timing::sdf
    set folder [file join $root build counter]
    list $commands [lines_with [sandbox::read [file join $folder tspc_counter_tt.sdf]] "IOPATH B Y" "IOPATH CLK"] \
        [lines_with [sandbox::read [file join $folder tspc_counter_ss.sdf]] "IOPATH B Y" "IOPATH CLK"] \
        [sandbox::read [file join $root build counter tspc_counter_tt.sta]]
} -cleanup {
    rename ::lutrim::timing::openroad ""
    rename ::saved_openroad ::lutrim::timing::openroad
    set ::lutrim::root $::sandbox::root
} -output "tt: derated static minimum period 0.368 ns (2717.4 MHz) against 0.4 ns; flop 1.000, gate 1.126, clock 1.000; build/counter/tspc_counter_tt.sdf\nss: derated static minimum period 0.368 ns (2717.4 MHz) against 0.6667 ns; flop 1.000, gate 1.171, clock 1.000; build/counter/tspc_counter_ss.sdf\n" \
  -result {{{sdf.tcl tt 0.4} {derated.tcl tt 0.4} {sdf.tcl ss 0.6667} {derated.tcl ss 0.6667}} {{(IOPATH CLK Q (0.2370:0.2370:0.2370) (0.2334:0.2334:0.2334))} {(IOPATH B Y (0.0586:0.0586:0.0586) (0.0878:0.0878:0.0878))}} {{(IOPATH CLK Q (0.2370:0.2370:0.2370) (0.2334:0.2334:0.2334))} {(IOPATH B Y (0.0609:0.0609:0.0609) (0.0913:0.0913:0.0913))}} {prescaler period_min = 0.37 fmax = 2717.39
}}

# the Icarus bench

test timing-testbench {clock, SDF annotation, random start of each flop, escaped or plain, and the stop time} -body {
    set netlist [case block.v]
    set plain [::lutrim::timing::plain_netlist $netlist]
    list [lines_with [::lutrim::counter::testbench $netlist 200 /tmp/tt.sdf] forever sdf_annotate stored finish] \
        [lines_with [::lutrim::counter::testbench $plain] forever sdf_annotate stored finish]
} -result {{{forever #100.000 fin = ~fin;} {$sdf_annotate("/tmp/tt.sdf", dut);} {dut.\exit[0].flop_n .stored = $random(seed);} {dut.swallow.stored = $random(seed);} {#262400.000 $finish;}} {{forever #500.000 fin = ~fin;} {dut.exit_0__flop_n.stored = $random(seed);} {dut.swallow.stored = $random(seed);} {#1296000.000 $finish;}}}

test timing-testbench-no-flop {a netlist with no tspc_dff_1 fails} -body {
    fails {::lutrim::counter::testbench "module tspc_counter;\nendmodule\n"}
} -result {1 {the routed counter holds no tspc_dff_1}}

test timing-logic-rises {rise lines in seconds at the run's input period, the finish line skipped} -body {
    lmap rise [::lutrim::counter::logic_rises "rise 33 1\n\nrise 66 1\n/x/tt.v:59: \$finish called at 1 (1fs)\n" 200] {
        list [format %.3g [lindex $rise 0]] [lindex $rise 1]
    }
} -result {{6.6e-09 1} {1.32e-08 1}}

test timing-logic-rises-garbled {a garbled line and a single rise fail} -body {
    list [fails {::lutrim::counter::logic_rises "rise 33 1\nrise 66\n"}] [fails {::lutrim::counter::logic_rises "rise 33 1\n"}]
} -result {{1 {logic run line 2 is not a rise: rise 66}} {1 {the logic run printed no whole period}}}

# Icarus runs, with iverilog and vvp answered at the Tcl level

test timing-gate-wrong {a right run has no wrong N, and a period counted short or long names its N} -body {
    set netlist [scratch_file plain.v [case block.v]]
    set outputs [list right [list 0 [vvp_log]] short [list 0 [vvp_log {5 4}]] long [list 0 [vvp_log {27 28 9 10}]]]
    with_tools ::lutrim::counter {
        lmap name {right short long} {::lutrim::counter::gate_wrong $scratch $name $netlist 400 [file join $scratch tt.sdf]}
    }
} -result {{} 5 {9 27}}

test timing-gate-run-options {the SDF run compiles with specify blocks and interconnect, the plain run without} -body {
    set netlist [scratch_file plain.v [case block.v]]
    set outputs [list right [list 0 [vvp_log]]]
    with_tools ::lutrim::counter {
        ::lutrim::counter::gate_run $scratch right $netlist 200 [file join $scratch tt.sdf]
        ::lutrim::counter::gate_run $scratch right $netlist 200 ""
    }
    list [lrange [lindex $commands 0] 0 4] [lrange [lindex $commands 2] 0 2] [lindex $commands 1] \
        [string equal [sandbox::read [file join $scratch right.log]] [vvp_log]\n]
} -result [list {iverilog -g2012 -gspecify -ginterconnect -o} [list iverilog -g2012 -o] [list vvp -n [file join $scratch right.vvp] 2>@1] 1]

test timing-gate-run-messages {an SDF message, an error, a warning, a failed vvp and a failed compile fail} -body {
    set netlist [scratch_file plain.v [case block.v]]
    set outputs [list sdf {0 "SDF WARNING: tt.sdf:12: Unable to match ModPath"} error {0 "ERROR: no such module"} \
        warning {0 "VCD warning: x"} broken {1 "Segmentation fault"}]
    set results {}
    with_tools ::lutrim::counter {
        foreach name {sdf error warning broken} {
            lappend results [fails {::lutrim::counter::gate_run $scratch $name $netlist 200 ""}]
        }
        set compile "tt.v:3: syntax error"
        lappend results [fails {::lutrim::counter::gate_run $scratch broken $netlist 200 ""}]
        set compile ""
    }
    set results
} -result {{1 {vvp on sdf: SDF WARNING: tt.sdf:12: Unable to match ModPath}} {1 {vvp on error: ERROR: no such module}} {1 {vvp on warning: VCD warning: x}} {1 {vvp failed on broken: Segmentation fault}} {1 {iverilog failed on the routed counter: tt.v:3: syntax error}}}

test timing-command-words {paths, sdf and timing join the words of lutrim counter} -body {
    lindex [dict get $::lutrim::commands counter] 0
} -match glob -result {* | counter paths | counter sdf | counter timing}

# the verdict of the gate-level timing

test timing-open {only rows naming lutrim:timing:CORNER with a reason count} -body {
    ::lutrim::counter::timing_open "# lutrim:timing:ff  comment\nlutrim:timing:ss  waits for the derated clock tree\nlutrim:cells:tt  other\n  lutrim:timing:fs  indented\nlutrim:timing:tt\tone tab\n"
} -result {ss tt}

proc verdict {results pending} {
    lassign [::lutrim::counter::timing_verdict $results $pending] failed lines
    return [list $failed [lmap line $lines {lindex $line 0}]]
}

test timing-verdict-pass {both corners right at the design clock and wrong when too fast} -body {
    ::lutrim::counter::timing_verdict {{tt 400.0 {} 368.0 312.8 {5 6}} {ss 666.7 {} 520.0 442.0 4}} {}
} -result {0 {{PASS tt: clock 400.0 ps, wrong N: none; derated static minimum 368.0 ps, at 312.8 ps wrong N: 5 6} {PASS ss: clock 666.7 ps, wrong N: none; derated static minimum 520.0 ps, at 442.0 ps wrong N: 4}}}

test timing-verdict-fast-right {a fast run that divides every N fails, pending or not} -body {
    list [::lutrim::counter::timing_verdict {{tt 400.0 {} 368.0 312.8 {}}} {}] \
        [verdict {{tt 400.0 {5} 368.0 312.8 {}}} tt]
} -result {{1 {{FAIL tt: clock 400.0 ps, wrong N: none; derated static minimum 368.0 ps, at 312.8 ps wrong N: none, but the run at 312.8 ps divided every N, so the SDF delays did not act}}} {1 FAIL}}

test timing-verdict-misses {misses fail unless their corner is pending, where they are open} -body {
    set results {{tt 400.0 {4 5} 368.0 312.8 {4 5 6}} {ss 666.7 {} 520.0 442.0 4}}
    list [verdict $results {}] [verdict $results ss] [verdict $results tt]
} -result {{1 {FAIL PASS}} {2 {FAIL FAIL}} {0 {OPEN PASS}}}

test timing-verdict-pending {a pending corner with no miss and one the run lacks fail} -body {
    set results {{tt 400.0 {} 368.0 312.8 5}}
    list [::lutrim::counter::timing_verdict $results tt] [verdict $results ss]
} -result {{1 {{FAIL tt: clock 400.0 ps, wrong N: none; derated static minimum 368.0 ps, at 312.8 ps wrong N: 5, but signoff/pending still lists lutrim:timing:tt}}} {1 {PASS FAIL}}}

# lutrim counter timing end to end on a scratch tree, the SDF of both corners edited by a string map

proc timing_run {name pending runs {edit {}}} {
    set root [counter_root $name $pending]
    foreach corner {tt ss} {
        set path [file join $root build counter tspc_counter_$corner.sdf]
        sandbox::write $path [string map $edit [sandbox::read $path]]
    }
    set ::lutrim::root $root
    set ::outputs $runs
    try {
        set result [fails {with_tools ::lutrim::counter {::lutrim::counter::timing}}]
    } finally {
        set ::lutrim::root $::sandbox::root
    }
    return $result
}

test timing-command {right at the design clock less the largest setup, wrong when too fast, with the plain netlist and SDF} -body {
    set runs [list tt [list 0 [vvp_log]] ss [list 0 [vvp_log]] tt_fast [list 0 [vvp_log {5 6}]] ss_fast [list 0 [vvp_log {4 5}]]]
    set result [timing_run command "" $runs]
    set folder [file join $scratch command build counter timing]
    list $result [lines_with [sandbox::read [file join $folder tt.v]] forever sdf_annotate] \
        [lines_with [sandbox::read [file join $folder tt_fast.v]] forever] \
        [lines_with [sandbox::read [file join $folder ss.v]] forever] \
        [lines_with [sandbox::read [file join $folder tspc_counter.v]] "tspc_dff_1 exit"] \
        [lines_with [sandbox::read [file join $folder ss.sdf]] DIVIDER SETUP]
} -output "PASS tt: clock 400.0 ps, wrong N: none; derated static minimum 368.0 ps, at 312.8 ps wrong N: 5\nPASS ss: clock 666.7 ps, wrong N: none; derated static minimum 368.0 ps, at 312.8 ps wrong N: 4\n" \
  -result [list {0 {}} [list {forever #100.000 fin = ~fin;} "\$sdf_annotate(\"[file join $scratch command build counter timing tt.sdf]\", dut);"] \
    {{forever #78.200 fin = ~fin;}} {{forever #166.667 fin = ~fin;}} {{tspc_dff_1 exit_0__flop_n  (.Q(last_n_0_ ),}} {{(DIVIDER .)}}]

test timing-command-setup {a positive setup shortens the clock by exactly its own value} -body {
    set runs [list tt [list 0 [vvp_log]] ss [list 0 [vvp_log]] tt_fast [list 0 [vvp_log {5 6}]] ss_fast [list 0 [vvp_log {4 5}]]]
    list [timing_run setup "" $runs {-0.0064::-0.0035 0.0110::0.0120}] \
        [lines_with [sandbox::read [file join $scratch setup build counter timing tt.v]] forever]
} -output "PASS tt: clock 388.0 ps, wrong N: none; derated static minimum 368.0 ps, at 312.8 ps wrong N: 5\nPASS ss: clock 654.7 ps, wrong N: none; derated static minimum 368.0 ps, at 312.8 ps wrong N: 4\n" \
  -result {{0 {}} {{forever #97.000 fin = ~fin;}}}

test timing-command-fails {a miss at a corner not pending fails the command, and a pending one is open} -body {
    set runs [list tt [list 0 [vvp_log {7 8}]] ss [list 0 [vvp_log]] tt_fast [list 0 [vvp_log {5 6}]] ss_fast [list 0 [vvp_log {4 5}]]]
    list [timing_run failing "" $runs] [timing_run open "lutrim:timing:tt  waits for the derate\n" $runs]
} -output "FAIL tt: clock 400.0 ps, wrong N: 7; derated static minimum 368.0 ps, at 312.8 ps wrong N: 5\nPASS ss: clock 666.7 ps, wrong N: none; derated static minimum 368.0 ps, at 312.8 ps wrong N: 4\nOPEN tt: clock 400.0 ps, wrong N: 7; derated static minimum 368.0 ps, at 312.8 ps wrong N: 5\nPASS ss: clock 666.7 ps, wrong N: none; derated static minimum 368.0 ps, at 312.8 ps wrong N: 4\n" \
  -result {{1 {1 of the gate-level timing items failed}} {0 {}}}

test timing-command-missing {a missing derated SDF, report or tool fails} -body {
    set root [counter_root missing]
    file delete [file join $root build counter tspc_counter_ss.sta]
    set ::lutrim::root $root
    set outputs [list tt [list 0 [vvp_log]] tt_fast [list 0 [vvp_log {5 6}]]]
    try {
        set first [fails {with_tools ::lutrim::counter {::lutrim::counter::timing}}]
        file delete [file join $root build counter tspc_counter_tt.sdf]
        set second [fails {with_tools ::lutrim::counter {::lutrim::counter::timing}}]
        set missing_tools vvp
        set third [fails {with_tools ::lutrim::counter {::lutrim::counter::timing}}]
    } finally {
        set missing_tools {}
        set ::lutrim::root $::sandbox::root
    }
    list $first $second $third
} -result {{1 {no derated timing report (bin/lutrim counter sdf) build/counter/tspc_counter_ss.sta}} {1 {no derated SDF (bin/lutrim counter sdf) build/counter/tspc_counter_tt.sdf}} {1 {vvp not found on PATH}}}

file delete -force $scratch
cleanupTests
