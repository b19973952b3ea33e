namespace eval ::lutrim::timing {
    # CLK's ramp in every run of this file, ns from 20 to 80 %, driven as a straight line from rail to rail
    variable clock_slew 0.01
    variable classes {flop gate clock}
    variable derate {runs counter_derate.csv}
    variable report {runs counter_paths.csv}
    variable scripts {flow counter}
    variable results {build counter flow results ihp-sg13g2 counter base}

    # The path runs hold N at 32: with P = 16 every position above the token holds a 1 when the
    # token reaches position 0, so each reload switches last_n[0] through both NAND2 of stage 1.
    variable path_code 0
    variable path_clocks 40
    variable path_step_ps 5
    # the isolated gate runs, rail to rail, and the time its input ramp starts
    variable gate_start_ps 100
    variable gate_stop_ps 1000

    variable failure {(?i)^\s*error|simulation interrupted|no simulations run|timestep too small|fatal}
}

# the counter clock period at a corner, ns: two periods of the design input frequency
proc ::lutrim::timing::design_period {corner} {
    set design $::lutrim::counter::design
    if {![dict exists $design $corner]} {
        ::lutrim::fail "no design frequency of the counter at corner $corner"
    }
    return [expr {2e9 / [dict get $design $corner]}]
}

proc ::lutrim::timing::corner_settings {corner} {
    set corners $::lutrim::char::corners
    if {![dict exists $corners $corner]} {
        ::lutrim::fail "no corner $corner among [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
}

# one OpenROAD script of flow/counter at a corner, with the counter clock at the given period
proc ::lutrim::timing::openroad {script corner period {more {}}} {
    variable scripts
    variable clock_slew
    ::lutrim::need_tools openroad
    ::lutrim::kit::check
    set file [::lutrim::path {*}$scripts $script]
    if {![file isfile $file]} {
        ::lutrim::fail "no OpenROAD script [::lutrim::relative $file]"
    }
    set settings [list LUTRIM_ROOT [file normalize [::lutrim::path]] LUTRIM_CORNER $corner \
        LUTRIM_PERIOD [format %.6g $period] LUTRIM_CLOCK_SLEW $clock_slew {*}$more]
    set status [catch {exec env {*}[lmap {name value} $settings {string cat $name = $value}] \
        openroad -exit -no_init -threads 1 $file 2>@1} output]
    foreach line [split $output \n] {
        if {[regexp {^\[ERROR|^Error|^\[WARNING STA} $line]} {
            ::lutrim::fail "openroad on [::lutrim::relative $file] at $corner: [string trim $line]"
        }
    }
    if {$status} {
        ::lutrim::fail "openroad failed on [::lutrim::relative $file] at $corner: [::lutrim::first_line $output]"
    }
    return $output
}

# 'CLOCK period_min = X fmax = Y' of report_clock_min_period, as {period_ns fmax_mhz}, the period
# taken from fmax, which is printed with more digits
proc ::lutrim::timing::min_period {text} {
    set number {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set found [regexp -all -inline -line "^\\s*\\S+\\s+period_min\\s*=\\s*($number)\\s+fmax\\s*=\\s*($number)\\s*\$" $text]
    if {[llength $found] != 3} {
        ::lutrim::fail "[expr {[llength $found] / 3}] lines 'CLOCK period_min = X fmax = Y' in the timing report, one expected"
    }
    set fmax [lindex $found 2]
    if {$fmax <= 0} {
        ::lutrim::fail "the timing report gives no positive fmax"
    }
    return [list [expr {1e3 / $fmax}] $fmax]
}

# The worst path of a report_checks -format full_clock_expanded -fields {slew cap input_pin net}
# as points {pin edge time slew cap cell net}, launch first, then the capture clock's points,
# and the capture flop's setup
proc ::lutrim::timing::read_path {text} {
    set number {-?[0-9]+\.[0-9]+}
    set part launch
    set points [dict create launch {} capture {}]
    set setup ""
    set start ""
    set end ""
    set net ""
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[regexp {^Startpoint: (\S+)} $line -> start] || [regexp {^Endpoint: (\S+)} $line -> end]} {
            continue
        }
        if {[string match "*data arrival time*" $line] && $part eq "launch"} {
            set part capture
            set net ""
            continue
        }
        if {[regexp "^\\s*($number)\\s+($number)\\s+library setup time\\s*\$" $line -> setup]} {
            break
        }
        if {[regexp {^\s+(\S+) \(net\)\s*$} $line -> found]} {
            set net $found
            dict with points {
                set last [lindex [set $part] end]
                lset last 6 $found
                lset $part end $last
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set edge [lsearch -regexp $words {^[v^]$}]
        # a point's edge mark follows its numbers; a line that begins with one is no point read
        if {$edge == 0} {
            ::lutrim::fail "timing report line $index begins with its edge mark: [string trim $line]"
        }
        if {$edge < 0 || $edge + 2 != [llength $words] - 1} {
            continue
        }
        set numbers [lrange $words 0 [expr {$edge - 1}]]
        lassign [lrange $words $edge end] direction pin cell
        if {![regexp {^\((\S+)\)$} $cell -> cell]} {
            ::lutrim::fail "timing report line $index has no cell after the pin: [string trim $line]"
        }
        foreach value $numbers {
            if {![regexp "^$number\$" $value]} {
                ::lutrim::fail "timing report line $index holds '$value', not a number"
            }
        }
        # an output pin gives its load in the first column, an input pin does not
        switch -- [llength $numbers] {
            4 {lassign $numbers cap slew delay time}
            3 {lassign $numbers slew delay time; set cap ""}
            1 {continue}
            default {::lutrim::fail "timing report line $index has [llength $numbers] numbers: [string trim $line]"}
        }
        set kind [expr {$cell eq "in" ? "port" : ($cap eq "" ? "input" : "output")}]
        if {$kind eq "input"} {
            set point [list $pin $direction $time $slew $cap $cell $net $kind $delay]
        } else {
            set point [list $pin $direction $time $slew $cap $cell "" $kind $delay]
        }
        dict lappend points $part $point
    }
    if {$start eq "" || $end eq ""} {
        ::lutrim::fail "the timing report names no start or end point"
    }
    if {$setup eq ""} {
        ::lutrim::fail "the timing report gives no library setup time"
    }
    foreach part {launch capture} {
        if {[llength [dict get $points $part]] < 2} {
            ::lutrim::fail "the timing report's $part part holds no path"
        }
    }
    return [dict create start $start end $end setup $setup \
        launch [dict get $points launch] capture [dict get $points capture]]
}

# The arcs of the path: the clock to the launching and the capturing flop, the launching flop's
# clock-to-Q and each gate after it, as {name class from_net to_net to_edge sta_ns slew_ns cell pin cap}
proc ::lutrim::timing::arcs {path} {
    set launch [dict get $path launch]
    set first [lindex $launch 0]
    if {[lindex $first 7] ne "port"} {
        ::lutrim::fail "the path does not start at a clock port"
    }
    set clock_net [lindex $first 6]
    set flop_pin ""
    foreach point $launch {
        lassign $point pin edge time slew cap cell net kind
        if {$kind eq "input" && [string match */CLK $pin]} {
            set flop_pin $point
            break
        }
    }
    if {$flop_pin eq ""} {
        ::lutrim::fail "the path reaches no flip-flop's CLK pin"
    }
    set arcs {}
    lassign $flop_pin pin edge time slew cap cell net
    lappend arcs [list "clock to [file dirname $pin]" clock $clock_net $net $edge \
        [expr {$time - [lindex $first 2]}] $slew $cell $pin ""]

    # outputs after the launching CLK pin, each from the net before it
    set from $net
    set before $time
    set seen 0
    set input ""
    foreach point $launch {
        lassign $point pin edge time slew cap cell net kind
        if {$point eq $flop_pin} {
            set seen 1
            continue
        }
        if {!$seen} {
            continue
        }
        if {$kind eq "input"} {
            set input $point
            continue
        }
        if {$net eq ""} {
            ::lutrim::fail "the timing report names no net after $pin"
        }
        set class [expr {[llength $arcs] == 1 ? "flop" : "gate"}]
        set name [expr {$class eq "flop" ? "[file dirname $pin] clock to Q" : "[file dirname $pin] [file tail [lindex $input 0]] to [file tail $pin]"}]
        lappend arcs [list $name $class $from $net $edge [expr {$time - $before}] $slew $cell \
            [lindex $input 0] $cap [lindex $input 3]]
        set from $net
        set before $time
    }
    if {[llength $arcs] < 2} {
        ::lutrim::fail "the path has no output after its launching flip-flop"
    }

    set capture [dict get $path capture]
    set port [lindex $capture 0]
    set end [lindex $capture end]
    if {[lindex $port 7] ne "port" || ![string match */CLK [lindex $end 0]]} {
        ::lutrim::fail "the capture clock does not run from a port to a CLK pin"
    }
    lappend arcs [list "clock to [file dirname [lindex $end 0]]" clock [lindex $port 6] [lindex $end 6] \
        [lindex $end 1] [expr {[lindex $end 2] - [lindex $port 2]}] [lindex $end 3] [lindex $end 5] [lindex $end 0] ""]
    return $arcs
}

# a net of the routed block as a node of the flattened netlist: Magic joins the hierarchy with _
proc ::lutrim::timing::node {net} {
    return [regsub -all {\[([0-9]+)\]} [string map {. _} $net] {_\1}]
}

# signoff's extracted counter as top-level lines with plain node names
proc ::lutrim::timing::flatten {text} {
    if {![regexp -line {^\.subckt tspc_counter\s} $text]} {
        ::lutrim::fail "the extracted counter has no subcircuit tspc_counter"
    }
    set text [regsub -all -line {^\.(subckt|ends).*$} $text ""]
    return [regsub -all {\[([0-9]+)\]} $text {_\1}]
}

# Magic's wiring capacitance on each node, F, with coupling counted to ground
proc ::lutrim::timing::wire_caps {text} {
    set caps [dict create]
    foreach {line first second value} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            ::lutrim::fail "capacitor '[string trim $line]' has no value in farad"
        }
        foreach node [list $first $second] {
            set key [string tolower $node]
            dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0) + $value}]
        }
    }
    return $caps
}

# the flow's SPEF: total capacitance of each net, pF, by its name in the timing report
proc ::lutrim::timing::spef_caps {text} {
    set names [dict create]
    foreach {line key name} [regexp -all -inline -line {^\*([0-9]+)\s+(\S+)\s*$} $text] {
        dict set names *$key [string map {\\ ""} $name]
    }
    set caps [dict create]
    foreach {line key value} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $text] {
        if {![dict exists $names $key] || ![string is double -strict $value]} {
            ::lutrim::fail "SPEF net $key has no name or no capacitance"
        }
        dict set caps [dict get $names $key] $value
    }
    if {[dict size $caps] == 0} {
        ::lutrim::fail "the SPEF holds no net"
    }
    return $caps
}

proc ::lutrim::timing::header {corner} {
    set settings [corner_settings $corner]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return [list \
        ".lib $models mos_[dict get $settings process]" \
        ".temp [dict get $settings temp]" \
        ".param vdd = [dict get $settings vdd]"]
}

# the routed counter at its design period with N at 32, saving the path's nodes
proc ::lutrim::timing::path_deck {corner flat nodes data} {
    variable path_code
    variable path_clocks
    variable path_step_ps
    variable clock_slew
    set period [design_period $corner]
    set ramp [expr {$clock_slew / 0.6}]
    set lines [list "* path of the routed counter at $corner, [format %.4g $period] ns" {*}[header $corner] \
        ".include [file normalize $flat]" \
        "vpower VDD 0 {vdd}" \
        "vground VSS 0 0" \
        [format "vclock CLK 0 pulse(0 {vdd} %gn %gn %gn %gn %gn)" $period $ramp $ramp \
            [expr {$period / 2 - $ramp}] $period]]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vn$bit N_$bit 0 [expr {($path_code >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    # the flow's load on the block's outputs
    lappend lines "cfout FOUT 0 10f" "cmc MC 0 10f" ".option klu" \
        ".save [join [lmap node $nodes {string cat v( $node )}]]" \
        ".control" "set noaskquit" "set num_threads=1" \
        [format "tran 1p %gn 0 %gp" [expr {$path_clocks * $period}] $path_step_ps] \
        "wrdata [file normalize $data] [join [lmap node $nodes {string cat v( $node )}]]" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# one kit gate alone on the kit's schematic, its other inputs at the level that passes the
# edge, at the STA's input slew and load
proc ::lutrim::timing::gate_deck {corner cell pin edge slew load data} {
    variable gate_start_ps
    variable gate_stop_ps
    set spice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [::lutrim::read_file "kit cell netlist" $spice]
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        ::lutrim::fail "the kit's netlist has no $cell"
    }
    if {[regexp {^sg13g2_nand} $cell]} {
        set passing {{vdd}}
    } elseif {[regexp {^sg13g2_nor} $cell]} {
        set passing 0
    } else {
        ::lutrim::fail "no passing level of $cell's other inputs"
    }
    set ramp [expr {$slew / 0.6}]
    set start [expr {1e-3 * $gate_start_ps}]
    # the kit's NAND and NOR gates invert, so the input moves against the output
    set from [expr {$edge eq "^" ? "{vdd}" : 0}]
    set to [expr {$edge eq "^" ? 0 : "{vdd}"}]
    set lines [list "* $cell alone at $corner" {*}[header $corner] ".include $spice" \
        "vpower VDD 0 {vdd}" "vground VSS 0 0" \
        [format "vin in 0 pwl(0 %s %gn %s %gn %s)" $from $start $from [expr {$start + $ramp}] $to]]
    set nodes {}
    foreach port [string trim $ports] {
        switch -- $port {
            VDD - VSS {lappend nodes $port}
            Y - X {lappend nodes out}
            default {lappend nodes [expr {$port eq $pin ? "in" : "side"}]}
        }
    }
    lappend lines "vside side 0 $passing" "xgate $nodes $cell" [format "cload out 0 %gp" $load] \
        ".control" "set noaskquit" "set num_threads=1" \
        [format "tran 0.1p %gp 0 1p" $gate_stop_ps] \
        "wrdata [file normalize $data] v(in) v(out)" ".endc" ".end"
    return [join $lines \n]\n
}

# Tcl takes nan and inf for doubles and then compares them as strings, so inputs accept
# columns of wrdata: a time and a value for each vector, read as a time list and value lists
proc ::lutrim::timing::read_data {path count {what "ngspice data"}} {
    set text [::lutrim::read_file $what $path]
    set times {}
    set columns [lrepeat $count {}]
    set index 0
    foreach line [split $text \n] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2 * $count} {
            ::lutrim::fail "[::lutrim::relative $path] line $index has [llength $words] columns, not [expr {2 * $count}]"
        }
        foreach word $words {
            if {![::lutrim::hand::is_number $word]} {
                ::lutrim::fail "[::lutrim::relative $path] line $index holds '$word', not a number"
            }
        }
        lappend times [lindex $words 0]
        for {set column 0} {$column < $count} {incr column} {
            lset columns $column end+1 [lindex $words [expr {2 * $column + 1}]]
        }
    }
    if {[llength $times] < 2} {
        ::lutrim::fail "[::lutrim::relative $path] holds no waveform"
    }
    return [list $times $columns]
}

# times at which values cross a level, rising (^) or falling (v)
proc ::lutrim::timing::crossings {times values level edge} {
    set found {}
    set before ""
    foreach time $times value $values {
        if {$before ne ""} {
            lassign $before then was
            if {($edge eq "^" && $was < $level && $value >= $level) || ($edge eq "v" && $was > $level && $value <= $level)} {
                lappend found [expr {$then + ($level - $was) * ($time - $then) / ($value - $was)}]
            }
        }
        set before [list $time $value]
    }
    return $found
}

# 20 to 80 % time of the edge whose middle lies at a given time
proc ::lutrim::timing::slew_at {times values vdd edge middle} {
    set low [crossings $times $values [expr {0.2 * $vdd}] $edge]
    set high [crossings $times $values [expr {0.8 * $vdd}] $edge]
    set first [expr {$edge eq "^" ? $low : $high}]
    set second [expr {$edge eq "^" ? $high : $low}]
    set start ""
    foreach time $first {
        if {$time <= $middle} {
            set start $time
        }
    }
    set stop ""
    foreach time $second {
        if {$time >= $middle} {
            set stop $time
            break
        }
    }
    if {$start eq "" || $stop eq ""} {
        ::lutrim::fail "no whole edge around [format %.4g $middle] s"
    }
    return [expr {$stop - $start}]
}

# The latest clock edge after which every arc's output switched in the STA's sense, each within
# one period of the one before, and the arcs' times and slews there, s. An arc's start is the crossing of its
# input node that the previous arc ended at, or the clock port's edge.
proc ::lutrim::timing::measure {arcs times columns nodes vdd period} {
    set half [expr {$vdd / 2.0}]
    set crossings [dict create]
    foreach node $nodes values $columns {
        foreach edge {^ v} {
            dict set crossings $node$edge [crossings $times $values $half $edge]
        }
        dict set waves $node $values
    }
    set arcs [lmap arc $arcs {lreplace $arc 2 3 [node [lindex $arc 2]] [node [lindex $arc 3]]}]
    set launch [lrange $arcs 0 end-1]
    set capture [lindex $arcs end]
    set found ""
    foreach clock [dict get $crossings [lindex $launch 0 2]^] {
        set times_seen [list $clock]
        set at $clock
        foreach arc $launch {
            lassign $arc name class from to edge
            set next ""
            foreach time [dict get $crossings $to$edge] {
                if {$time > $at} {
                    set next $time
                    break
                }
            }
            if {$next eq "" || $next - $at > $period} {
                set times_seen {}
                break
            }
            lappend times_seen $next
            set at $next
        }
        if {[llength $times_seen] > 0} {
            set found $times_seen
        }
    }
    if {$found eq ""} {
        ::lutrim::fail "the path never switched in ngspice as the static timing has it"
    }
    set measured {}
    foreach arc $launch from [lrange $found 0 end-1] to [lrange $found 1 end] {
        lassign $arc name class first node edge
        lappend measured [list [expr {$to - $from}] [slew_at $times [dict get $waves $node] $vdd $edge $to]]
    }

    # the capture edge one period after the launch
    lassign $capture name class from to edge
    set wanted [expr {[lindex $found 0] + $period}]
    set port ""
    foreach time [dict get $crossings $from^] {
        if {abs($time - $wanted) < 0.25 * $period} {
            set port $time
        }
    }
    set pin ""
    if {$port ne ""} {
        foreach time [dict get $crossings $to$edge] {
            if {$time > $port} {
                set pin $time
                break
            }
        }
    }
    if {$pin eq ""} {
        ::lutrim::fail "no capture edge one period after the launch"
    }
    lappend measured [list [expr {$pin - $port}] [slew_at $times [dict get $waves $to] $vdd $edge $pin]]
    return $measured
}

# the kit gate's delay alone, s, from the input's middle to the output's
proc ::lutrim::timing::gate_delay {path vdd edge} {
    lassign [read_data $path 2] times columns
    lassign $columns input output
    set sense [expr {$edge eq "^" ? "v" : "^"}]
    set in [lindex [crossings $times $input [expr {$vdd / 2.0}] $sense] 0]
    set out [lindex [crossings $times $output [expr {$vdd / 2.0}] $edge] 0]
    if {$in eq "" || $out eq "" || $out < $in} {
        ::lutrim::fail "the kit gate alone did not switch in [::lutrim::relative $path]"
    }
    return [expr {$out - $in}]
}

proc ::lutrim::timing::check_log {path} {
    variable failure
    ::lutrim::bench::check_log [::lutrim::read_file "ngspice log" $path] $failure
}

# For each class at a corner, the arc whose ngspice delay exceeds OpenSTA's by the largest share
# sets the factor, never below 1. A factor from the class's sum would leave its worst arc fast.
proc ::lutrim::timing::factors {rows} {
    variable classes
    set worst [dict create]
    foreach row $rows {
        lassign $row corner name class spice sta
        if {$class ni $classes} {
            continue
        }
        if {![::lutrim::hand::is_number $spice] || ![::lutrim::hand::is_number $sta] || $sta <= 0} {
            ::lutrim::fail "arc $name at $corner has no positive delays: '$spice' and '$sta'"
        }
        set ratio [expr {double($spice) / $sta}]
        if {![dict exists $worst $corner $class] || $ratio > [lindex [dict get $worst $corner $class] 0]} {
            dict set worst $corner $class [list $ratio $name $spice $sta]
        }
    }
    set out {}
    dict for {corner found} $worst {
        foreach class $classes {
            if {![dict exists $found $class]} {
                ::lutrim::fail "no $class arc on the path at $corner"
            }
            lassign [dict get $found $class] ratio name spice sta
            lappend out [list $corner $class [format %.3f [expr {max(1.0, $ratio)}]] $name $spice $sta]
        }
    }
    return $out
}

# the slowest path at each corner in ngspice on signoff's netlist against OpenSTA on the
# routed block, the gaps' evidence, and the derate factors from the gaps
proc ::lutrim::timing::paths {} {
    variable derate
    variable report
    variable results
    set record [::lutrim::char::record "bin/lutrim counter paths"]
    set extracted [::lutrim::path build extracted tspc_counter.spice]
    set text [::lutrim::read_file "extracted counter (signoff extract signoff/tspc.toml tspc_counter)" $extracted]
    set flat_text [flatten $text]
    set magic [wire_caps $flat_text]
    set spef [spef_caps [::lutrim::read_file "routed counter's SPEF" [::lutrim::path {*}$results 6_final.spef]]]
    set folder [::lutrim::path build counter paths]
    file delete -force $folder
    file mkdir $folder
    set flat [file join $folder tspc_counter.spice]
    ::lutrim::char::write $flat $flat_text

    set jobs [dict create]
    set runs [dict create]
    foreach corner {tt ss} {
        set period [design_period $corner]
        set vdd [dict get [corner_settings $corner] vdd]
        set text [openroad paths.tcl $corner $period]
        ::lutrim::char::write [file join $folder $corner.sta] $text
        set path [read_path $text]
        set arcs [arcs $path]
        set nodes {}
        foreach arc $arcs {
            foreach net [lrange $arc 2 3] {
                set node [node $net]
                if {![regexp -nocase "\\s$node\\s" $flat_text]} {
                    ::lutrim::fail "net $net of the path is no node $node of the extracted counter"
                }
                if {$node ni $nodes} {
                    lappend nodes $node
                }
            }
        }
        set data [file join $folder $corner.txt]
        ::lutrim::char::write [file join $folder $corner.sp] [path_deck $corner $flat $nodes $data]
        dict set jobs $corner [list [file join $folder $corner.sp] [file join $folder $corner.log]]
        dict set runs $corner [dict create path $path arcs $arcs nodes $nodes data $data period $period vdd $vdd]
        foreach arc $arcs {
            lassign $arc name class from to edge sta slew cell pin cap input_slew
            if {$class ne "gate"} {
                continue
            }
            set key $corner.[node [file dirname $pin]]
            set gate_data [file join $folder $key.txt]
            ::lutrim::char::write [file join $folder $key.sp] \
                [gate_deck $corner $cell [file tail $pin] $edge $input_slew $cap $gate_data]
            dict set jobs $key [list [file join $folder $key.sp] [file join $folder $key.log]]
        }
    }
    # the two block runs first, then the small ones, so that at most three run at once
    set block [dict filter $jobs key tt ss]
    ::lutrim::char::simulate $block
    set small [dict keys [dict remove $jobs tt ss]]
    for {set index 0} {$index < [llength $small]} {incr index 3} {
        set batch [dict create]
        foreach key [lrange $small $index [expr {$index + 2}]] {
            dict set batch $key [dict get $jobs $key]
        }
        ::lutrim::char::simulate $batch
    }
    dict for {key job} $jobs {
        check_log [lindex $job 1]
    }

    set rows {}
    dict for {corner run} $runs {
        dict with run {
            lassign [read_data $data [llength $nodes]] times columns
            set measured [measure $arcs $times $columns $nodes $vdd [expr {1e-9 * $period}]]
        }
        puts [format "%s: %s to %s, %.4g ns at the design period" $corner [dict get $path start] [dict get $path end] $period]
        foreach arc $arcs found $measured {
            lassign $arc name class from to edge sta slew cell pin cap input_slew
            lassign $found spice spice_slew
            set alone ""
            if {$class eq "gate"} {
                set key $corner.[node [file dirname $pin]]
                set alone [format %.1f [expr {1e12 * [gate_delay [file join $folder $key.txt] $vdd $edge]}]]
            }
            set net_name [string map {\\ ""} $to]
            set spef_ff [expr {[dict exists $spef $net_name] ? [format %.2f [expr {1e3 * [dict get $spef $net_name]}]] : ""}]
            set key [string tolower [node $to]]
            set magic_ff [expr {[dict exists $magic $key] ? [format %.2f [expr {1e15 * [dict get $magic $key]}]] : ""}]
            set row [list $corner $name $class [format %.1f [expr {1e12 * $spice}]] [format %.1f [expr {1e3 * $sta}]] \
                [format %+.1f [expr {100.0 * ($spice / (1e-9 * $sta) - 1)}]] \
                [format %.1f [expr {1e12 * $spice_slew}]] [format %.1f [expr {1e3 * $slew}]] $alone $magic_ff $spef_ff]
            lappend rows $row
            puts [format "  %-40s %-5s ngspice %6s ps  OpenSTA %6s ps  %6s %%" $name $class \
                [lindex $row 3] [lindex $row 4] [lindex $row 5]]
        }
        lappend rows [list $corner "setup at [dict get $path end]" setup "" \
            [format %.1f [expr {1e3 * [dict get $path setup]}]] "" "" "" "" "" ""]
    }

    set lines [list "# generated by bin/lutrim counter paths at commit [dict get $record commit]; do not edit" \
        "# ngspice on build/extracted/tspc_counter.spice against OpenSTA on the routed block with its SPEF, CLK ramp [format %g [expr {1e3 * $::lutrim::timing::clock_slew}]] ps" \
        "corner,arc,class,ngspice_ps,sta_ps,gap_pct,ngspice_slew_ps,sta_slew_ps,alone_ps,magic_wire_ff,spef_wire_ff"]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    ::lutrim::char::write [::lutrim::path {*}$report] [join $lines \n]\n
    set lines [list "# generated by bin/lutrim counter paths at commit [dict get $record commit]; do not edit" \
        "corner,class,factor,arc,ngspice_ps,sta_ps"]
    foreach factor [factors $rows] {
        lappend lines [join $factor ,]
        puts "derate [lindex $factor 0] [lindex $factor 1]: [lindex $factor 2]"
    }
    ::lutrim::char::write [::lutrim::path {*}$derate] [join $lines \n]\n
    puts "[::lutrim::relative [::lutrim::path {*}$report]] and [::lutrim::relative [::lutrim::path {*}$derate]] written"
}

# SDF as a tree: {list CHILD ...} for a parenthesis, {atom TEXT} for a word or a quoted string
proc ::lutrim::timing::sdf_parse {text} {
    set stack [list [list list]]
    set end 0
    foreach span [regexp -all -indices -inline {\(|\)|"[^"]*"|(?:\\.|[^\s()"\\])+} $text] {
        lassign $span first last
        if {[string trim [string range $text $end [expr {$first - 1}]]] ne ""} {
            ::lutrim::fail "SDF: unreadable text at character $end"
        }
        set end [expr {$last + 1}]
        set token [string range $text $first $last]
        if {$token eq "("} {
            lappend stack [list list]
        } elseif {$token eq ")"} {
            if {[llength $stack] < 2} {
                ::lutrim::fail "SDF: a closing parenthesis at character $first has no opening one"
            }
            set node [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            lset stack end end+1 $node
        } else {
            lset stack end end+1 [list atom $token]
        }
    }
    if {[string trim [string range $text $end end]] ne ""} {
        ::lutrim::fail "SDF: unreadable text at character $end"
    }
    if {[llength $stack] != 1} {
        ::lutrim::fail "SDF: [expr {[llength $stack] - 1}] parentheses left open"
    }
    set top [lrange [lindex $stack 0] 1 end]
    if {[llength $top] != 1 || [head [lindex $top 0]] ne "DELAYFILE"} {
        ::lutrim::fail "SDF: the file is not one DELAYFILE"
    }
    return [lindex $top 0]
}

proc ::lutrim::timing::head {node} {
    if {[lindex $node 0] ne "list" || [lindex $node 1 0] ne "atom"} {
        return ""
    }
    return [string toupper [lindex $node 1 1]]
}

proc ::lutrim::timing::sdf_text {node {indent ""}} {
    if {[lindex $node 0] eq "atom"} {
        return [lindex $node 1]
    }
    set children [lrange $node 1 end]
    set nested [expr {[llength [lsearch -all -exact -index 0 $children list]] > 0
        && [head $node] ni {IOPATH INTERCONNECT SETUP HOLD}}]
    if {!$nested} {
        return "${indent}([join [lmap child $children {sdf_text $child}]])"
    }
    set lines {}
    set words {}
    foreach child $children {
        if {[lindex $child 0] eq "atom" && [llength $lines] == 0} {
            lappend words [lindex $child 1]
        } else {
            lappend lines [sdf_text $child "$indent "]
        }
    }
    return "${indent}([join $words]\n[join $lines \n]\n${indent})"
}

# a delay value (MIN:TYP:MAX, or one number) as its largest number
proc ::lutrim::timing::sdf_value {node} {
    if {[lindex $node 0] ne "list" || [llength $node] != 2 || [lindex $node 1 0] ne "atom"} {
        ::lutrim::fail "SDF: a delay value is not one number or one triple"
    }
    set fields [split [lindex $node 1 1] :]
    if {[llength $fields] ni {1 3}} {
        ::lutrim::fail "SDF: '[lindex $node 1 1]' is no delay value"
    }
    set numbers {}
    foreach field $fields {
        if {$field eq ""} {
            continue
        }
        if {![::lutrim::hand::is_number $field]} {
            ::lutrim::fail "SDF: '[lindex $node 1 1]' holds '$field', not a number"
        }
        lappend numbers $field
    }
    if {[llength $numbers] == 0} {
        ::lutrim::fail "SDF: a delay value holds no number"
    }
    return [tcl::mathfunc::max {*}$numbers]
}

proc ::lutrim::timing::unescape {name} {
    return [regsub -all {\\(.)} $name {\1}]
}

# instance and pin of an SDF port path; a port of the block has no instance
proc ::lutrim::timing::port_path {text divider} {
    for {set index [expr {[string length $text] - 1}]} {$index > 0} {incr index -1} {
        if {[string index $text $index] eq $divider && [string index $text [expr {$index - 1}]] ne "\\"} {
            return [list [unescape [string range $text 0 [expr {$index - 1}]]] [string range $text [expr {$index + 1}] end]]
        }
    }
    return [list "" $text]
}

proc ::lutrim::timing::divider {tree} {
    foreach child [lrange $tree 1 end] {
        if {[head $child] eq "DIVIDER"} {
            set divider [lindex $child 2 1]
            if {$divider ni {. /}} {
                ::lutrim::fail "SDF: divider '$divider' is neither . nor /"
            }
            return $divider
        }
    }
    return .
}

# the arc class of a cell of the block
proc ::lutrim::timing::cell_class {type instance} {
    if {$type in {tspc_dff_1 tspc_div2_1}} {
        return flop
    }
    if {[string match sg13g2_* $type]} {
        return [expr {[string match clkbuf_* $instance] ? "clock" : "gate"}]
    }
    ::lutrim::fail "SDF: no arc class for cell $type ($instance)"
}

# the CELL entries of a DELAYFILE as {index type instance}
proc ::lutrim::timing::sdf_cells {tree} {
    set cells {}
    set index 0
    foreach child [lrange $tree 1 end] {
        incr index
        if {[head $child] ne "CELL"} {
            continue
        }
        set type ""
        set instance ""
        foreach part [lrange $child 2 end] {
            switch -- [head $part] {
                CELLTYPE {set type [string trim [lindex $part 2 1] \"]}
                INSTANCE {set instance [unescape [lindex $part 2 1]]}
            }
        }
        if {$type eq ""} {
            ::lutrim::fail "SDF: a CELL has no CELLTYPE"
        }
        lappend cells [list $index $type $instance]
    }
    if {[llength $cells] == 0} {
        ::lutrim::fail "SDF: no CELL"
    }
    return $cells
}

# Every IOPATH and INTERCONNECT delay times its class's factor, each value written as the largest
# of its triple three times over. IOPATH takes its cell's class and INTERCONNECT the class of the
# cell that drives it, the clock port counting as clock tree and the other ports as gates.
proc ::lutrim::timing::scale_sdf {text factors} {
    variable classes
    foreach class $classes {
        if {![dict exists $factors $class]} {
            ::lutrim::fail "no derate factor for class $class"
        }
    }
    set tree [sdf_parse $text]
    set divider [divider $tree]
    set design ""
    foreach child [lrange $tree 1 end] {
        if {[head $child] eq "DESIGN"} {
            set design [string trim [lindex $child 2 1] \"]
        }
    }
    set owners [dict create]
    foreach cell [sdf_cells $tree] {
        lassign $cell index type instance
        if {$instance ne ""} {
            dict set owners $instance [cell_class $type $instance]
        }
    }
    foreach cell [sdf_cells $tree] {
        lassign $cell index type instance
        set node [lindex $tree $index]
        set top [expr {$instance eq "" && $type eq $design}]
        if {$instance eq "" && !$top} {
            ::lutrim::fail "SDF: cell $type has no instance"
        }
        for {set part 2} {$part < [llength $node]} {incr part} {
            if {[head [lindex $node $part]] ne "DELAY"} {
                continue
            }
            set delay [lindex $node $part]
            for {set kind 2} {$kind < [llength $delay]} {incr kind} {
                set block [lindex $delay $kind]
                if {[head $block] ne "ABSOLUTE"} {
                    ::lutrim::fail "SDF: [head $block] delays are not read, only ABSOLUTE"
                }
                for {set entry 2} {$entry < [llength $block]} {incr entry} {
                    set item [lindex $block $entry]
                    switch -- [head $item] {
                        IOPATH {
                            if {$top} {
                                ::lutrim::fail "SDF: an IOPATH on the block itself"
                            }
                            set class [cell_class $type $instance]
                        }
                        COND {
                            if {$top || [head [lindex $item end]] ne "IOPATH"} {
                                ::lutrim::fail "SDF: a COND without an IOPATH of a cell"
                            }
                            set path [scale_values [lindex $item end] [dict get $factors [cell_class $type $instance]]]
                            lset block $entry end $path
                            continue
                        }
                        INTERCONNECT {
                            lassign [port_path [lindex $item 2 1] $divider] driver pin
                            if {$driver eq ""} {
                                set class [expr {$pin eq "CLK" ? "clock" : "gate"}]
                            } elseif {[dict exists $owners $driver]} {
                                set class [dict get $owners $driver]
                            } else {
                                ::lutrim::fail "SDF: INTERCONNECT from $driver, which is no cell of the file"
                            }
                        }
                        default {
                            ::lutrim::fail "SDF: [head $item] delays are not read"
                        }
                    }
                    lset block $entry [scale_values $item [dict get $factors $class]]
                }
                lset delay $kind $block
            }
            lset node $part $delay
        }
        lset tree $index $node
    }
    return [sdf_text $tree]\n
}

# an IOPATH or INTERCONNECT with its delays times a factor
proc ::lutrim::timing::scale_values {item factor} {
    set values 0
    for {set value 4} {$value < [llength $item]} {incr value} {
        set scaled [format %.4f [expr {$factor * [sdf_value [lindex $item $value]]}]]
        lset item $value [list list [list atom $scaled:$scaled:$scaled]]
        incr values
    }
    if {$values == 0 || ([head $item] eq "INTERCONNECT" && $values > 2)} {
        ::lutrim::fail "SDF: [head $item] with [expr {$values ? "$values" : "no"}] delay values"
    }
    return $item
}

# the largest SETUP value of the file, ns
proc ::lutrim::timing::largest_setup {text} {
    set largest ""
    foreach cell [sdf_cells [set tree [sdf_parse $text]]] {
        foreach part [lrange [lindex $tree [lindex $cell 0]] 2 end] {
            if {[head $part] ne "TIMINGCHECK"} {
                continue
            }
            foreach check [lrange $part 2 end] {
                if {[head $check] eq "SETUP"} {
                    set value [sdf_value [lindex $check end]]
                    if {$largest eq "" || $value > $largest} {
                        set largest $value
                    }
                }
            }
        }
    }
    if {$largest eq ""} {
        ::lutrim::fail "SDF: no SETUP check"
    }
    return $largest
}

# Icarus reads no TIMINGCHECK and no escaped hierarchical names, so its copy drops the checks
# and names each instance with word characters only, as the netlist copy does
proc ::lutrim::timing::plain_name {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

proc ::lutrim::timing::icarus_sdf {text} {
    set tree [sdf_parse $text]
    set divider [divider $tree]
    set kept [list list]
    foreach child [lrange $tree 1 end] {
        switch -- [head $child] {
            DIVIDER {
                set child [list list {atom DIVIDER} {atom .}]
            }
            VOLTAGE - PROCESS - TEMPERATURE {
                # Icarus takes an empty typical field of these for an error
                continue
            }
        }
        if {[head $child] eq "CELL"} {
            set cell [list list]
            foreach part [lrange $child 1 end] {
                switch -- [head $part] {
                    TIMINGCHECK {
                        continue
                    }
                    INSTANCE {
                        if {[llength $part] == 3} {
                            lset part 2 1 [plain_name [unescape [lindex $part 2 1]]]
                        }
                    }
                    DELAY {
                        set part [plain_ports [without_cond $part] $divider]
                    }
                }
                lappend cell $part
            }
            set child $cell
        }
        lappend kept $child
    }
    return [sdf_text $kept]\n
}

# Icarus reads no COND either, nor a delay from a bit of an input bus. OpenSTA writes beside each COND an IOPATH of the same ports with
# the worst of the conditions, which stays, so a COND without one fails.
proc ::lutrim::timing::without_cond {delay} {
    set out [list list]
    foreach block [lrange $delay 1 end] {
        if {[head $block] ne "ABSOLUTE"} {
            lappend out $block
            continue
        }
        set plain {}
        foreach item [lrange $block 2 end] {
            if {[head $item] eq "IOPATH"} {
                lappend plain [lrange $item 2 3]
            }
        }
        set kept [list list [lindex $block 1]]
        foreach item [lrange $block 2 end] {
            # Icarus places no delay on a bit of an input bus, and the N inputs hold still
            if {[head $item] eq "INTERCONNECT" && [regexp {^N\[[0-9]+\]$} [lindex $item 2 1]]} {
                continue
            }
            if {[head $item] eq "COND"} {
                if {[lrange [lindex $item end] 2 3] ni $plain} {
                    ::lutrim::fail "SDF: a COND on [lindex $item end 2 1] to [lindex $item end 3 1] has no plain IOPATH beside it"
                }
                continue
            }
            lappend kept $item
        }
        lappend out $kept
    }
    return $out
}

proc ::lutrim::timing::plain_ports {node divider} {
    if {[lindex $node 0] ne "list"} {
        return $node
    }
    if {[head $node] eq "INTERCONNECT"} {
        foreach index {2 3} {
            lassign [port_path [lindex $node $index 1] $divider] instance pin
            if {$instance ne ""} {
                lset node $index 1 [plain_name $instance].$pin
            }
        }
        return $node
    }
    return [list list {*}[lmap child [lrange $node 1 end] {
        expr {[lindex $child 0] eq "list" ? [plain_ports $child $divider] : $child}
    }]]
}

# the routed netlist with every escaped name in word characters, which must stay distinct
proc ::lutrim::timing::plain_netlist {text} {
    set map [dict create]
    foreach {whole name} [regexp -all -inline {\\(\S+)\s} $text] {
        dict set map $name [plain_name $name]
    }
    set targets [dict values $map]
    if {[llength [lsort -unique $targets]] != [llength $targets]} {
        ::lutrim::fail "two escaped names of the routed netlist become the same plain name"
    }
    foreach target $targets {
        if {[regexp "(^|\[^\\\\A-Za-z0-9_\])$target\[^A-Za-z0-9_\]" $text]} {
            ::lutrim::fail "the routed netlist already has a name $target"
        }
    }
    set pairs {}
    dict for {name target} $map {
        foreach space [list " " \n \t] {
            lappend pairs "\\$name$space" "$target$space"
        }
    }
    return [string map $pairs $text]
}

# the committed factors, as a dict of corner and class
proc ::lutrim::timing::read_derate {path} {
    variable classes
    set text [::lutrim::read_file "derate factors (bin/lutrim counter paths)" $path]
    set factors [dict create]
    set index 0
    set header 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {!$header} {
            if {![string match "corner,class,factor,*" $line]} {
                ::lutrim::fail "[::lutrim::relative $path] line $index is not the header corner,class,factor,..."
            }
            set header 1
            continue
        }
        lassign [split $line ,] corner class factor
        if {$class ni $classes} {
            ::lutrim::fail "[::lutrim::relative $path] line $index: unknown class '$class'"
        }
        if {![::lutrim::hand::is_number $factor]} {
            ::lutrim::fail "[::lutrim::relative $path] line $index: factor '$factor' is not a number"
        }
        if {$factor < 1.0} {
            ::lutrim::fail "[::lutrim::relative $path] line $index: factor $factor is below 1, which would make the gate-level timing optimistic"
        }
        if {[dict exists $factors $corner $class]} {
            ::lutrim::fail "[::lutrim::relative $path]: $corner $class given twice"
        }
        dict set factors $corner $class $factor
    }
    return $factors
}

proc ::lutrim::timing::corner_factors {factors corner} {
    variable classes
    foreach class $classes {
        if {![dict exists $factors $corner $class]} {
            ::lutrim::fail "no derate factor for $class at $corner"
        }
    }
    return [dict get $factors $corner]
}

# the SDF of the routed block at each corner, derated by class, and its static minimum period
proc ::lutrim::timing::sdf {} {
    variable derate
    set factors [read_derate [::lutrim::path {*}$derate]]
    set folder [::lutrim::path build counter]
    foreach corner {tt ss} {
        set period [design_period $corner]
        set mine [corner_factors $factors $corner]
        set raw [file join $folder tspc_counter_$corner.raw.sdf]
        file delete $raw
        openroad sdf.tcl $corner $period [list LUTRIM_SDF [file normalize $raw]]
        set text [scale_sdf [::lutrim::read_file "SDF from OpenSTA" $raw] $mine]
        set scaled [file join $folder tspc_counter_$corner.sdf]
        ::lutrim::char::write $scaled $text
        set report [openroad derated.tcl $corner $period [list LUTRIM_SDF [file normalize $scaled]]]
        ::lutrim::char::write [file join $folder tspc_counter_$corner.sta] $report
        lassign [min_period $report] minimum fmax
        puts [format "%s: derated static minimum period %.4g ns (%.1f MHz) against %.4g ns; flop %s, gate %s, clock %s; %s" \
            $corner $minimum $fmax $period [dict get $mine flop] [dict get $mine gate] [dict get $mine clock] \
            [::lutrim::relative $scaled]]
    }
}
