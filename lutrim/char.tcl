namespace eval ::lutrim::char {
    # corners of the TSPC library, named as the kit names its own Liberty files
    variable corners {
        tt {process tt vdd 1.2 temp 25 library lutrim_tspc_typ_1p20V_25C}
        ss {process ss vdd 1.08 temp 125 library lutrim_tspc_slow_1p08V_125C}
    }
    # More conditions of a toggle cell's slew check, so that with the library corners it runs at
    # every corner of signoff/tspc.toml at -40, 25 and 125 C. The cell has no clock buffer, and a
    # slow CLK edge holds its first and third stages on together, which at fh breaks it from
    # about 0.5 ns, far below the slews that tt and ss allow. Both libraries take the last slew
    # that toggles at every condition as CLK's max_transition.
    variable slew_corners {
        tt_m40c {process tt vdd 1.2 temp -40}
        tt_125c {process tt vdd 1.2 temp 125}
        ss_m40c {process ss vdd 1.08 temp -40}
        ss_25c {process ss vdd 1.08 temp 25}
        fh_m40c {process ff vdd 1.32 temp -40}
        fh_25c {process ff vdd 1.32 temp 25}
        fh_125c {process ff vdd 1.32 temp 125}
    }
    variable library_cells {tspc_dff_1 tspc_div2_1}
    # cell kinds: the pins each kind has, in the roles the benches drive
    variable kinds {
        tspc_dff_1 {kind dff clock CLK data D output Q power VDD ground VSS}
        sg13g2_dfrbp_1 {kind dff clock CLK data D output Q power VDD ground VSS tied_high RESET_B unloaded Q_N state net5}
        tspc_div2_1 {kind toggle clock CLK output Q power VDD ground VSS complement qb}
    }
    # Keys that name no pin. A static cell names the inner node that follows Q (state), because
    # the operating point of a latch keeps whatever value it lands on and ignores a nodeset on Q alone.
    # A toggle cell names the node that holds the inverse of Q (complement), which an initial
    # condition sets at the start of every transient, because no data pin can set it.
    variable not_pins {kind state complement}
    variable required {
        dff {clock data output power ground}
        toggle {clock output power ground}
    }
    # roles whose pin goes to a node of another role; every other role is a node of its own name
    variable ties {tied_high power}
    # cells that are not in the library take their area from the kit's LEF
    variable kit_lef {ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef}

    # grids of the kit's flip-flop tables: slews in ns (20 to 80 %), loads in pF
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable constraint_slews {0.0186 0.51636 1.263 2.5074}

    # thresholds as shares of VDD, and the input ramp: a straight line from rail to rail
    variable delay_threshold 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # a stored value is right when Q lies within this share of VDD of its rail
    variable settled 0.1
    # constraint search: offsets in ns between the D and CLK crossings, halved a fixed number of times
    variable bracket {-1.5 1.5}
    variable halvings 12
    # hold is searched first between these offsets below and above minus the setup, ns
    variable guess_below 0.03
    variable guess_above 0.05
    variable guess_halvings 7
    # time after the later edge at which Q is judged, ns
    variable judge_after 1.0
    # slew and load of the Verilog specify delays: the second entry of each axis
    variable specify_point {1 1}
    # Largest time step of every transient, ps. Against 1 ps at three grid points of the
    # schematic, 10 ps moved delays and slews by at most 0.3 ps and 20 ps by at most 0.6 ps,
    # which is close enough for tries that only judge Q.
    variable step_ps 10
    variable constraint_step_ps 20
    # pulse width search: from 1 ps above the clock ramp to this much above that, ns, and the
    # time between a D edge and the next clock edge of a pulse run
    variable pulse_span 2.0
    variable pulse_margin 1.0
    # span in ns and halvings of the toggle cell's pulse search, a step of 7.8 ps, to save CI time
    variable toggle_pulse {0.5 6}
    # pin capacitance and input energy are taken at this slew index
    variable pin_slew 1
    # Time that Q is given after a clock edge in the delay runs, in ns and in ns per pF of load.
    # An energy window ends there and takes the leakage from its last 0.1 ns, so Q must have
    # stopped charging by then. At ss, slew index 0 and 300 fF, 12 ns/pF left Q 21 mV short
    # and gave a rise energy of -32.7 fJ; 30 ns/pF gave 12.68 fJ, and 60 and 120 ns/pF both 12.75 fJ.
    variable settle {1.0 60.0}
    # A window has settled when the supply power of its last two tenths of a ns differs by
    # less than this share of its energy over the window's length, or by less than the floor in J.
    variable tail_share 0.01
    variable tail_floor 1e-17
    # the energy of an output edge at the heaviest load lies within this factor of that at
    # the lightest, because the cell's own part changes little with load
    variable load_energy_factor 1.5
    # fast edges that set a state and are not characterised, ns
    variable fast 0.02

    variable failure {(?i)^\s*error|^\s*meas\S*\s.*failed|^warning from checkvalid|simulation interrupted|no simulations run|timestep too small|undefined}
}

::lutrim::register char "char CELL ... | char all" \
    "characterise row cells on their extracted netlists and write Liberty at tt and ss and the Verilog models"

# ports of a subcircuit as the netlist orders them
proc ::lutrim::char::ports {netlist cell} {
    set text [::lutrim::read_file netlist $netlist]
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        ::lutrim::fail "[::lutrim::relative $netlist] holds no subcircuit $cell"
    }
    return [lmap port $ports {
        if {[string first = $port] >= 0} continue
        set port
    }]
}

proc ::lutrim::char::kind {cell} {
    variable kinds
    if {![dict exists $kinds $cell]} {
        ::lutrim::fail "no characterisation kind for $cell (known: [join [dict keys $kinds] {, }])"
    }
    return [dict get $kinds $cell]
}

proc ::lutrim::char::corner {name} {
    variable corners
    variable slew_corners
    foreach known [list $corners $slew_corners] {
        if {[dict exists $known $name]} {
            return [dict get $known $name]
        }
    }
    ::lutrim::fail "no characterisation corner $name (known: [join [concat [dict keys $corners] [dict keys $slew_corners]] {, }])"
}

proc ::lutrim::char::ns {value} {
    return [format %.6gn $value]
}

# one run's parameters as alterparam lines
proc ::lutrim::char::alter {settings} {
    set lines {}
    dict for {name value} $settings {
        lappend lines "alterparam $name = $value"
    }
    return $lines
}

# events that a run does not use lie after the end of every transient
proc ::lutrim::char::events {settings} {
    set defaults {c0 0 p1 0.1 p2 0.6 a1 1000 a2 1010 a3 1020 b1 1030 b2 1040 rc 0.02 rd 0.02 d0 0 d1 0 d2 0 load 0.001 stored 0
        a4 1050 a5 1060 a6 1070 a7 1080}
    set all [dict merge $defaults $settings]
    set out {}
    dict for {name value} $all {
        if {$name in {c0 d0 d1 d2 stored}} {
            dict set out $name $value
        } elseif {$name eq "load"} {
            dict set out $name [format %.6gp $value]
        } else {
            dict set out $name [ns $value]
        }
    }
    return $out
}

proc ::lutrim::char::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

# the cell's ports in netlist order, each named by the deck node of its role
proc ::lutrim::char::nodes {cell netlist} {
    variable required
    variable ties
    variable not_pins
    set kind [kind $cell]
    foreach role [dict get $required [dict get $kind kind]] {
        if {![dict exists $kind $role]} {
            ::lutrim::fail "the characterisation kind of $cell names no $role pin"
        }
    }
    set roles [dict create]
    dict for {role pin} $kind {
        if {$role in $not_pins} {
            continue
        }
        if {[dict exists $roles $pin]} {
            ::lutrim::fail "pin $pin of $cell has two roles, [dict get $roles $pin] and $role"
        }
        dict set roles $pin $role
    }
    set ports [ports $netlist $cell]
    set nodes [lmap port $ports {
        if {![dict exists $roles $port]} {
            ::lutrim::fail "port $port of $cell has no role in its characterisation kind"
        }
        set role [dict get $roles $port]
        expr {[dict exists $ties $role] ? [dict get $ties $role] : $role}
    }]
    dict for {pin role} $roles {
        if {$pin ni $ports} {
            ::lutrim::fail "$cell has no $role port in [::lutrim::relative $netlist]"
        }
    }
    return $nodes
}

# the deck's fixed part: models, the cell, supplies, sources and the load
proc ::lutrim::char::circuit {cell netlist corner} {
    set settings [corner $corner]
    set nodes [nodes $cell $netlist]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set lines [list \
        [format "* run at %s, %s v, %s c: characterisation of %s" [dict get $settings process] \
            [dict get $settings vdd] [dict get $settings temp] $cell] \
        ".lib $models mos_[dict get $settings process]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $settings temp]" \
        ".param vdd = [dict get $settings vdd]" \
        ".param fast = [ns [set [namespace current]::fast]]"]
    dict for {name value} [events {}] {
        lappend lines ".param $name = $value"
    }
    set kind [kind $cell]
    lappend lines "vpower power 0 {vdd}" "vground ground 0 0"
    if {[dict get $kind kind] eq "toggle"} {
        # no pulse sets the state, which the initial condition gives, and seven edges serve the toggle check
        lappend lines "vclock clock 0 pwl(0 {c0*vdd} {a1} {c0*vdd} {a1+rc} {vdd} {a2} {vdd} {a2+rc} 0 {a3} 0 {a3+rc} {vdd}\
            {a4} {vdd} {a4+rc} 0 {a5} 0 {a5+rc} {vdd} {a6} {vdd} {a6+rc} 0 {a7} 0 {a7+rc} {vdd})"
    } else {
        lappend lines \
            "vclock clock 0 pwl(0 {c0*vdd} {p1} {c0*vdd} {p1+fast} {vdd} {p2} {vdd} {p2+fast} 0 {a1} 0 {a1+rc} {vdd} {a2} {vdd} {a2+rc} 0 {a3} 0 {a3+rc} {vdd})" \
            "vdata data 0 pwl(0 {d0*vdd} {b1} {d0*vdd} {b1+rd} {d1*vdd} {b2} {d1*vdd} {b2+rd} {d2*vdd})"
    }
    lappend lines "xcell $nodes $cell" "cload output 0 {load}" {*}[state_lines $kind stored]
    return $lines
}

# the stored value at the start, as a parameter expression from 0 to 1
proc ::lutrim::char::state_lines {kind stored} {
    set lines [list ".nodeset v(output) = {$stored*vdd}"]
    if {[dict exists $kind state]} {
        lappend lines ".nodeset v(xcell.[dict get $kind state]) = {$stored*vdd}"
    }
    if {[dict exists $kind complement]} {
        set node xcell.[dict get $kind complement]
        lappend lines ".nodeset v($node) = {(1-$stored)*vdd}" ".ic v($node) = {(1-$stored)*vdd}"
    }
    return $lines
}

# Energy drawn from VDD over a window and the leakage at its end, and how much the supply
# power still moved over the window's last 0.2 ns, scaled to the window's length
proc ::lutrim::char::window_measures {name from to} {
    return [list \
        "meas tran ${name}_energy integ supply_power from=[ns $from] to=[ns $to]" \
        "meas tran ${name}_leak avg supply_power from=[ns [expr {$to - 0.1}]] to=[ns $to]" \
        "meas tran ${name}_before avg supply_power from=[ns [expr {$to - 0.2}]] to=[ns [expr {$to - 0.1}]]" \
        "let ${name}_tail = abs(${name}_before - ${name}_leak) * [ns [expr {$to - $from}]]"]
}

proc ::lutrim::char::run_lines {settings stop measures} {
    variable step_ps
    set lines [alter [events $settings]]
    lappend lines "reset" "tran ${step_ps}p [ns $stop]" "let supply_power = -[volts 1] * i(vpower)"
    return [concat $lines $measures]
}

proc ::lutrim::char::echo {args} {
    set words [lrange $args 0 end-1]
    set vector [lindex $args end]
    return "echo \"result [join $words { }] = \$&$vector\""
}

# Clock to output: Q rises on the first measured edge and falls on the second. The first
# measured edge is the second rising one where a pulse sets the state before it.
proc ::lutrim::char::delay_runs {{first 2} {guarded 0}} {
    variable slews
    variable loads
    variable delay_threshold
    variable slew_low
    variable slew_high
    variable settle
    lassign $settle base per_pf
    set lines {}
    set i 0
    foreach slew $slews {
        set rc [ramp $slew]
        set runs {}
        set j 0
        foreach load $loads {
            set wait [expr {$base + $per_pf * $load}]
            set a1 1.2
            set a2 [expr {$a1 + $rc + $wait}]
            set b2 [expr {$a2 + $rc + 0.3}]
            set a3 [expr {$b2 + 0.5}]
            set stop [expr {$a3 + $rc + $wait}]
            set settings [dict create d0 0 d1 1 d2 0 b1 0.8 b2 $b2 a1 $a1 a2 $a2 a3 $a3 rc $rc load $load]
            # Q is counted only from each measured clock edge on, because a cell whose operating
            # point leaves Q high has one more falling edge at the pulse that sets it
            set rising "td=[ns $a1] rise=1"
            set falling "td=[ns $a3] fall=1"
            set measures [list \
                "meas tran cell_rise trig v(clock) val=[volts $delay_threshold] rise=$first targ v(output) val=[volts $delay_threshold] $rising" \
                "meas tran cell_fall trig v(clock) val=[volts $delay_threshold] rise=[expr {$first + 1}] targ v(output) val=[volts $delay_threshold] $falling" \
                "meas tran rise_transition trig v(output) val=[volts $slew_low] $rising targ v(output) val=[volts $slew_high] $rising" \
                "meas tran fall_transition trig v(output) val=[volts $slew_high] $falling targ v(output) val=[volts $slew_low] $falling"]
            lappend measures {*}[window_measures rise $a1 $a2] {*}[window_measures fall $a3 $stop]
            lappend measures \
                "let rise_power = rise_energy - rise_leak * [ns [expr {$a2 - $a1}]] - [format %.6gp $load] * [volts 1] * [volts 1]" \
                "let fall_power = fall_energy - fall_leak * [ns [expr {$stop - $a3}]]"
            foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power rise_tail fall_tail} {
                lappend measures [echo delay $i $j $name $name]
            }
            lappend runs {*}[run_lines $settings $stop $measures]
            incr j
        }
        lappend lines {*}[guard $guarded $i $runs]
        incr i
    }
    return $lines
}

# the runs of a slew, skipped in ngspice where guarded and the toggle check stopped before it
proc ::lutrim::char::guard {guarded i lines} {
    if {!$guarded} {
        return $lines
    }
    return [list "if \$reach_$i = 1" {*}[lmap line $lines {string cat "  " $line}] "end"]
}

# Energy of an input's rising edge at first and falling edge at second, and at the slew of
# pin capacitance also the charge its source gives over each edge.
proc ::lutrim::char::edge_pair_measures {pin i level first second stop ramp} {
    variable pin_slew
    set measures [concat [window_measures ${pin}_rise $first $second] [window_measures ${pin}_fall $second $stop]]
    lappend measures \
        "let ${pin}_rise_power = ${pin}_rise_energy - ${pin}_rise_leak * [ns [expr {$second - $first}]]" \
        "let ${pin}_fall_power = ${pin}_fall_energy - ${pin}_fall_leak * [ns [expr {$stop - $second}]]" \
        [echo $pin $i $level rise_power ${pin}_rise_power] \
        [echo $pin $i $level fall_power ${pin}_fall_power] \
        [echo $pin $i $level rise_tail ${pin}_rise_tail] \
        [echo $pin $i $level fall_tail ${pin}_fall_tail]
    if {$i == $pin_slew && $level == 0} {
        lappend measures \
            "meas tran ${pin}_rise_charge integ i(v$pin) from=[ns $first] to=[ns [expr {$first + $ramp + 0.3}]]" \
            "meas tran ${pin}_fall_charge integ i(v$pin) from=[ns $second] to=[ns [expr {$second + $ramp + 0.3}]]" \
            "let rise_capacitance = -${pin}_rise_charge / [volts 1]" \
            "let fall_capacitance = ${pin}_fall_charge / [volts 1]" \
            [echo pin $pin rise_capacitance rise_capacitance] \
            [echo pin $pin fall_capacitance fall_capacitance]
    }
    return $measures
}

# A clock pulse with the settings named by held at each level: for a flip-flop D throughout,
# so that Q stays as it is. A toggle cell's state starts at the level and changes on the rising edge.
proc ::lutrim::char::clock_runs {{held {d0 d1 d2}} {guarded 0}} {
    variable slews
    set lines {}
    set i 0
    foreach slew $slews {
        set rc [ramp $slew]
        set runs {}
        foreach level {0 1} {
            set a1 1.2
            set a2 [expr {$a1 + $rc + 1.0}]
            set stop [expr {$a2 + $rc + 1.0}]
            set settings [dict create a1 $a1 a2 $a2 rc $rc]
            foreach name $held {
                dict set settings $name $level
            }
            set measures [edge_pair_measures clock $i $level $a1 $a2 $stop $rc]
            lappend runs {*}[run_lines $settings $stop $measures]
        }
        lappend lines {*}[guard $guarded $i $runs]
        incr i
    }
    return $lines
}

# D edges with the clock held low, and held high after it captured a 0
proc ::lutrim::char::data_runs {} {
    variable slews
    set lines {}
    set i 0
    foreach slew $slews {
        set rd [ramp $slew]
        foreach level {0 1} {
            set b1 1.5
            set b2 [expr {$b1 + $rd + 1.0}]
            set stop [expr {$b2 + $rd + 1.0}]
            set settings [dict create d0 0 d1 1 d2 0 b1 $b1 b2 $b2 rd $rd]
            if {$level} {
                dict set settings a1 0.9
            }
            set measures [edge_pair_measures data $i $level $b1 $b2 $stop $rd]
            lappend lines {*}[run_lines $settings $stop $measures]
        }
        incr i
    }
    return $lines
}

# Leakage in each state of the settings named (CLK, D and the stored value), at the DC operating
# point. With the clock stopped the floating nodes settle there, and in some states that point
# no longer holds Q.
proc ::lutrim::char::leakage_runs {{names {c0 d0 stored}}} {
    set lines {}
    foreach state [states [llength $names]] {
        set settings [dict create]
        foreach name $names level $state {
            dict set settings $name $level
        }
        lappend lines {*}[alter [events $settings]] \
            "reset" "op" \
            "let leakage = -[volts 1] * i(vpower)" \
            "let stored = v(output)" \
            [echo leakage {*}$state power leakage] \
            [echo leakage {*}$state output stored]
    }
    return $lines
}

# every combination of count levels 0 and 1, the last one changing fastest
proc ::lutrim::char::states {count} {
    set out {{}}
    for {set index 0} {$index < $count} {incr index} {
        set longer {}
        foreach state $out {
            lappend longer [concat $state 0] [concat $state 1]
        }
        set out $longer
    }
    return $out
}

# setup and hold: the D edge moves against the CLK edge, halving the span between
# an offset that fails and one that works
proc ::lutrim::char::constraint_runs {{only ""}} {
    variable constraint_slews
    variable bracket
    variable halvings
    variable guess_below
    variable guess_above
    variable guess_halvings
    variable settled
    lassign $bracket low high
    set lines {}
    set i 0
    foreach data_slew $constraint_slews {
        if {$only ne "" && $i != $only} {
            incr i
            continue
        }
        set rd [ramp $data_slew]
        set j 0
        foreach clock_slew $constraint_slews {
            set rc [ramp $clock_slew]
            foreach check {setup hold} {
                foreach edge {rise fall} {
                    set old [expr {$edge eq "rise" ? 0 : 1}]
                    set new [expr {1 - $old}]
                    # Setup works when Q takes the new value. Hold works when Q takes the old value
                    # and keeps it, starting from the new one, because a Q that must change needs the longer hold.
                    if {$check eq "setup"} {
                        set wanted $new
                        set sign -1
                        set moved b1
                        set start 0.8
                        set settings [dict create d0 $old d1 $new d2 $new rc $rc rd $rd]
                    } else {
                        set wanted $old
                        set sign 1
                        set moved b2
                        set start [expr {0.7 + $rd + 0.6}]
                        set settings [dict create d0 $new b1 0.7 d1 $old d2 $new rc $rc rd $rd]
                    }
                    set test [expr {$wanted ? "output_now >= [volts [expr {1 - $settled}]]" : "output_now <= [volts $settled]"}]
                    lappend lines {*}[alter [events $settings]]
                    set tries [trial $sign $rc $rd $moved $start]
                    set judge [list "let works = 0" "if $test" "  let works = 1" "end"]
                    set ends [concat \
                        [list "set offset = \$low"] $tries $judge [list "set low_works = \"\$&works\""] \
                        [list "set offset = \$high"] $tries $judge [list "set high_works = \"\$&works\""]]
                    lappend lines "set low = [ns $low]" "set high = [ns $high]" "set steps = $halvings"
                    if {$check eq "hold"} {
                        # hold lies a few ps above minus the setup of the same edge, so a narrow
                        # bracket there is tried first and the full one only where it does not hold
                        lappend lines \
                            "let guess = -1 * \$setup_$edge - [ns $guess_below]" "set low = \"\$&guess\"" \
                            "let guess = -1 * \$setup_$edge + [ns $guess_above]" "set high = \"\$&guess\"" \
                            "set steps = $guess_halvings" \
                            {*}$ends "set again = 0" \
                            "if \$low_works = 1" "  set low = [ns $low]" "  set steps = $halvings" "  set again = 1" "end" \
                            "if \$high_works = 0" "  set high = [ns $high]" "  set steps = $halvings" "  set again = 1" "end" \
                            "if \$again = 1"
                        foreach line $ends {
                            lappend lines "  $line"
                        }
                        lappend lines "end"
                    } else {
                        lappend lines {*}$ends
                    }
                    lappend lines \
                        "echo \"result bound $check $edge $i $j low = \$low_works\"" \
                        "echo \"result bound $check $edge $i $j high = \$high_works\"" \
                        "repeat \$steps" \
                        "  let middle = (\$low + \$high) / 2" "  set offset = \"\$&middle\""
                    foreach line $tries {
                        lappend lines "  $line"
                    }
                    lappend lines "  if $test" "    set high = \$offset" "  else" "    set low = \$offset" "  end" \
                        "end" "echo \"result $check $edge $i $j = \$high\""
                    if {$check eq "setup"} {
                        lappend lines "set setup_$edge = \$high"
                    }
                }
            }
            incr j
        }
        incr i
    }
    return $lines
}

# Least high and low phase of CLK. A high pulse follows a D edge by a margin and must take
# the new D into Q. A low pulse follows a D edge that came while CLK was high and must let the
# next rising edge take it.
proc ::lutrim::char::pulse_runs {} {
    variable constraint_slews
    variable halvings
    variable pulse_span
    variable pulse_margin
    set rd [ramp [lindex $constraint_slews 0]]
    set lines {}
    set j 0
    foreach clock_slew $constraint_slews {
        set rc [ramp $clock_slew]
        foreach phase {high low} {
            foreach edge {rise fall} {
                set old [expr {$edge eq "rise" ? 0 : 1}]
                set new [expr {1 - $old}]
                if {$phase eq "high"} {
                    # D moves, then CLK rises at a1 and falls again at a2
                    set b1 0.9
                    set start [expr {$b1 + $rd + $pulse_margin}]
                    set settings [dict create d0 $old b1 $b1 d1 $new d2 $new a1 $start rc $rc rd $rd]
                    set moved a2
                } else {
                    # CLK rises at a1 and takes the old D again, D moves while CLK is high,
                    # then CLK falls at a2 and rises again at a3
                    set a1 1.2
                    set b1 [expr {$a1 + $rc + $pulse_margin}]
                    set start [expr {$b1 + $rd + $pulse_margin}]
                    set settings [dict create d0 $old b1 $b1 d1 $new d2 $new a1 $a1 a2 $start rc $rc rd $rd]
                    set moved a3
                }
                lappend lines {*}[pulse_search "$phase $edge $j" $settings $moved $start $rc $new $pulse_span $halvings]
            }
        }
        incr j
    }
    return $lines
}

# Least high and low phase of a toggle cell's CLK, named by the Q edge of the last rising CLK
# edge. A high pulse must toggle Q and leave it so. A low pulse comes between two rising edges
# and must let the second toggle Q back. Slews past the cell's last working one are skipped.
proc ::lutrim::char::toggle_pulse_runs {} {
    variable constraint_slews
    variable pulse_margin
    variable toggle_pulse
    lassign $toggle_pulse span steps
    set lines {}
    set j 0
    foreach clock_slew $constraint_slews {
        set rc [ramp $clock_slew]
        set runs {}
        foreach phase {high low} {
            foreach edge {rise fall} {
                if {$phase eq "high"} {
                    set stored [expr {$edge eq "rise" ? 0 : 1}]
                    set start 1.2
                    set settings [dict create stored $stored a1 $start rc $rc]
                    set moved a2
                    set wanted [expr {1 - $stored}]
                } else {
                    set stored [expr {$edge eq "rise" ? 1 : 0}]
                    set start [expr {1.2 + $rc + $pulse_margin}]
                    set settings [dict create stored $stored a1 1.2 a2 $start rc $rc]
                    set moved a3
                    set wanted $stored
                }
                lappend runs {*}[pulse_search "$phase $edge $j" $settings $moved $start $rc $wanted $span $steps]
            }
        }
        lappend lines {*}[guard 1 [covering $clock_slew] $runs]
        incr j
    }
    return $lines
}

# the index of the first slew of the tables at or above a slew
proc ::lutrim::char::covering {slew} {
    variable slews
    foreach index [indices $slews] {
        if {[lindex $slews $index] >= $slew} {
            return $index
        }
    }
    ::lutrim::fail "slew $slew ns lies above the tables' slews"
}

# The search of one least pulse width, between the 50 % crossings, halved between a width that
# fails and one that works, by the judge of setup and hold. The CLK edge named moved lies that
# width after start. A pulse is never narrower than its own ramp, so the search starts 1 ps above
# it, and where the cell works there that is the figure.
proc ::lutrim::char::pulse_search {key settings moved start rc wanted span steps} {
    variable settled
    variable judge_after
    variable constraint_step_ps
    set low [expr {$rc + 0.001}]
    set high [expr {$low + $span}]
    set test [expr {$wanted ? "output_now >= [volts [expr {1 - $settled}]]" : "output_now <= [volts $settled]"}]
    set tries [list \
        "let moved_at = [ns $start] + \$offset" \
        "let judge_at = moved_at + [ns [expr {$rc + $judge_after}]]" \
        "let stop_at = judge_at + 0.02n" \
        "set moved_at = \"\$&moved_at\"" \
        "set judge_at = \"\$&judge_at\"" \
        "set stop_at = \"\$&stop_at\"" \
        "alterparam $moved = \$moved_at" \
        "reset" \
        "tran ${constraint_step_ps}p \$stop_at" \
        "meas tran output_now find v(output) at=\$judge_at"]
    set judge [list "let works = 0" "if $test" "  let works = 1" "end"]
    set lines [list {*}[alter [events $settings]] \
        "set low = [ns $low]" "set high = [ns $high]" \
        "set offset = \$low" {*}$tries {*}$judge "set low_works = \"\$&works\"" \
        "set offset = \$high" {*}$tries {*}$judge "set high_works = \"\$&works\"" \
        "if \$low_works = 1" "  set high = \$low" "end" \
        "echo \"result bound pulse $key high = \$high_works\""]
    # ngspice takes the count of a repeat inside an if when it reads the if, so it is fixed here
    lappend lines "repeat $steps" "  if \$low_works = 0" \
        "    let middle = (\$low + \$high) / 2" "    set offset = \"\$&middle\""
    foreach line $tries {
        lappend lines "    $line"
    }
    lappend lines "    if $test" "      set high = \$offset" "    else" "      set low = \$offset" "    end" \
        "  end" "end" "echo \"result pulse $key = \$high\""
    return $lines
}

# One try at the offset in the shell variable offset. The earlier of the two edges starts
# at start, after the pulse that sets Q, and Q is judged a fixed time after the later one ends.
proc ::lutrim::char::trial {sign rc rd moved start} {
    variable judge_after
    variable constraint_step_ps
    return [list \
        "let data_from = $sign * \$offset - [ns [expr {$rd / 2}]]" \
        "let data_to = data_from + [ns $rd]" \
        "let first = [ns [expr {-$rc / 2}]]" \
        "if data_from < first" \
        "  let first = data_from" \
        "end" \
        "let last = [ns [expr {$rc / 2}]]" \
        "if data_to > last" \
        "  let last = data_to" \
        "end" \
        "let shift = [ns $start] - first" \
        "let clock_at = shift - [ns [expr {$rc / 2}]]" \
        "let data_at = shift + data_from" \
        "let judge_at = shift + last + [ns $judge_after]" \
        "let stop_at = judge_at + 0.02n" \
        "set clock_at = \"\$&clock_at\"" \
        "set data_at = \"\$&data_at\"" \
        "set judge_at = \"\$&judge_at\"" \
        "set stop_at = \"\$&stop_at\"" \
        "alterparam a1 = \$clock_at" \
        "alterparam $moved = \$data_at" \
        "reset" \
        "tran ${constraint_step_ps}p \$stop_at" \
        "meas tran output_now find v(output) at=\$judge_at"]
}

# a share of the corner's VDD, in volts
proc ::lutrim::char::volts {share} {
    variable vdd
    return [format %.6g [expr {$share * $vdd}]]
}

# The toggle check: at each CLK slew, four rising edges from Q low, with Q judged after each edge
# has settled. The shell variable reach_I is 1 while every slew up to I has passed, and the
# tables of a toggle cell stop at the last slew where it is.
proc ::lutrim::char::toggle_runs {} {
    variable slews
    variable settled
    variable judge_after
    set lines {}
    set i 0
    foreach slew $slews {
        set rc [ramp $slew]
        set settings [dict create rc $rc stored 0]
        set at 1.2
        set measures [list "let works = 1"]
        foreach name {a1 a2 a3 a4 a5 a6 a7} index {0 1 2 3 4 5 6} {
            dict set settings $name $at
            set at [expr {$at + $rc + $judge_after}]
            # Q is high after the first rising edge and its falling edge, low after the next two
            set bad [expr {($index / 2 + 1) % 2 ? "q_$index < [volts [expr {1 - $settled}]]" : "q_$index > [volts $settled]"}]
            lappend measures "meas tran q_$index find v(output) at=[ns [expr {$at - 0.02}]]" "if $bad" "  let works = 0" "end"
        }
        lappend measures [echo toggle $i works] "set works_$i = \"\$&works\""
        lappend lines {*}[run_lines $settings $at $measures]
        incr i
    }
    lappend lines "set reach = 1"
    foreach i [indices $slews] {
        lappend lines "if \$works_$i = 0" "  set reach = 0" "end" "set reach_$i = \$reach"
    }
    return $lines
}

# The runs of a corner as sessions that ngspice runs side by side. A flip-flop has the tables,
# leakage and pulse widths in one, and the setup and hold searches of each D slew in one each.
# A toggle cell has one, whose toggle check comes first, because it decides which tables run.
namespace eval ::lutrim::char {
    variable sessions {
        dff {
            tables {delay_runs clock_runs data_runs leakage_runs pulse_runs}
            d0 {{constraint_runs 0}}
            d1 {{constraint_runs 1}}
            d2 {{constraint_runs 2}}
            d3 {{constraint_runs 3}}
        }
        toggle {
            tables {toggle_runs {delay_runs 1 1} {clock_runs stored 1} {leakage_runs {c0 stored}} toggle_pulse_runs}
        }
    }
}

proc ::lutrim::char::cell_sessions {cell} {
    variable sessions
    return [dict get $sessions [dict get [kind $cell] kind]]
}

# one session's deck, or with no session named every run of the corner in one deck
proc ::lutrim::char::deck {cell netlist corner {session ""}} {
    variable vdd [dict get [corner $corner] vdd]
    set sessions [cell_sessions $cell]
    if {$session eq ""} {
        set parts [concat {*}[dict values $sessions]]
    } elseif {[dict exists $sessions $session]} {
        set parts [dict get $sessions $session]
    } else {
        ::lutrim::fail "no characterisation session $session of $cell (known: [join [dict keys $sessions] {, }])"
    }
    set lines [circuit $cell $netlist $corner]
    lappend lines "" ".control" "set noaskquit" "set num_threads=1"
    foreach part $parts {
        lappend lines {*}[{*}$part]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the slew check alone, at a condition that has no library
proc ::lutrim::char::slew_deck {cell netlist corner} {
    variable vdd [dict get [corner $corner] vdd]
    if {[dict get [kind $cell] kind] ne "toggle"} {
        ::lutrim::fail "$cell is no toggle cell, so it has no slew check"
    }
    set lines [circuit $cell $netlist $corner]
    lappend lines "" ".control" "set noaskquit" "set num_threads=1" {*}[toggle_runs] ".endc" ".end"
    return [join $lines \n]\n
}

# every 'result KEY ... = VALUE' line of a log, after a scan for lines that void the run
proc ::lutrim::char::read_results {path} {
    variable failure
    set text [::lutrim::read_file "characterisation log" $path]
    set results [dict create]
    set index 0
    set circuit 0
    foreach line [split $text \n] {
        incr index
        if {[regexp $failure $line]} {
            ::lutrim::fail "[::lutrim::relative $path]:$index: [string trim $line]"
        }
        if {[string match "Circuit: *" $line]} {
            set circuit 1
        }
        if {![string match "result *" $line]} {
            continue
        }
        if {![regexp {^result ((?:[a-z_0-9]+ )+)= ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> key value]} {
            ::lutrim::fail "[::lutrim::relative $path]:$index: unreadable result line: [string trim $line]"
        }
        set key [string trim $key]
        if {[dict exists $results $key]} {
            ::lutrim::fail "[::lutrim::relative $path]:$index: $key printed twice"
        }
        dict set results $key [expr {double($value)}]
    }
    if {!$circuit} {
        ::lutrim::fail "[::lutrim::relative $path]: ngspice read no circuit"
    }
    return $results
}

# the results of every session of a cell at a corner, each key from one session only
proc ::lutrim::char::read_sessions {folder cell} {
    set results [dict create]
    foreach session [dict keys [cell_sessions $cell]] {
        set log [file join $folder $cell.$session.log]
        dict for {key value} [read_results $log] {
            if {[dict exists $results $key]} {
                ::lutrim::fail "[::lutrim::relative $log]: $key was printed by another session too"
            }
            dict set results $key $value
        }
    }
    return $results
}

proc ::lutrim::char::result {results args} {
    set key [join $args " "]
    if {![dict exists $results $key]} {
        ::lutrim::fail "characterisation printed no $key"
    }
    return [dict get $results $key]
}

# checks on one corner's results before they become tables
proc ::lutrim::char::check {results {kind dff}} {
    variable slews
    variable loads
    variable constraint_slews
    variable bracket
    variable pin_slew

    set reach [llength $slews]
    set pins {clock data}
    set widths $constraint_slews
    set names {c0 d0 stored}
    if {$kind eq "toggle"} {
        set reach [reach $results]
        if {$reach == 0} {
            ::lutrim::fail "the cell does not toggle once on every rising edge even at the fastest CLK slew, [lindex $slews 0] ns"
        }
        if {$reach <= $pin_slew} {
            ::lutrim::fail "the cell toggles only up to a CLK slew of [lindex $slews $reach-1] ns, below the slew of its pin capacitance"
        }
        set bound [bound $results]
        if {$bound > $reach} {
            ::lutrim::fail "the slew check's bound of $bound slews passes the $reach at which this corner toggles"
        }
        if {$bound == 0} {
            ::lutrim::fail "the cell does not toggle once on every rising edge at every condition of the slew check even at the fastest CLK slew, [lindex $slews 0] ns"
        }
        if {$bound <= $pin_slew} {
            ::lutrim::fail "the cell toggles at every condition of the slew check only up to a CLK slew of [lindex $slews $bound-1] ns, below the slew of its pin capacitance"
        }
        foreach i [lrange [indices $slews] $reach end] {
            foreach key [list "delay $i 0 cell_rise" "clock $i 0 fall_power"] {
                if {[dict exists $results $key]} {
                    ::lutrim::fail "$key was printed, past the last CLK slew that toggles"
                }
            }
        }
        set pins {clock}
        set widths [pulse_slews $reach]
        set names {c0 stored}
    }

    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        foreach i [lrange [indices $slews] 0 $reach-1] {
            set previous ""
            foreach j [indices $loads] {
                set value [result $results delay $i $j $name]
                if {$value <= 0} {
                    ::lutrim::fail "$name at slew $i, load $j is not positive ($value)"
                }
                if {$previous ne "" && $value < $previous} {
                    ::lutrim::fail "$name falls from [format %.4g $previous] to [format %.4g $value] as the load grows at slew $i, load $j"
                }
                set previous $value
            }
        }
    }

    lassign $bracket low high
    if {"data" in $pins} {
        foreach check {setup hold} {
            foreach edge {rise fall} {
                foreach i [indices $constraint_slews] {
                    foreach j [indices $constraint_slews] {
                        set works [result $results bound $check $edge $i $j high]
                        set fails [result $results bound $check $edge $i $j low]
                        if {$works != 1 || $fails != 0} {
                            ::lutrim::fail "$check $edge at slews $i, $j: the search bracket $low to $high ns does not hold a change from failing to working"
                        }
                        result $results $check $edge $i $j
                    }
                }
            }
        }
    }

    foreach phase {high low} {
        foreach edge {rise fall} {
            foreach j [indices $widths] {
                if {[result $results bound pulse $phase $edge $j high] != 1} {
                    ::lutrim::fail "pulse $phase $edge at slew $j: the cell does not work at the widest pulse of the search"
                }
                if {[result $results pulse $phase $edge $j] <= 0} {
                    ::lutrim::fail "pulse $phase $edge at slew $j is not positive ([result $results pulse $phase $edge $j])"
                }
            }
        }
    }

    foreach pin $pins {
        foreach edge {rise fall} {
            set value [result $results pin $pin ${edge}_capacitance]
            if {$value <= 0} {
                ::lutrim::fail "$pin $edge capacitance is not positive ($value)"
            }
        }
    }

    check_energies $results $pins $reach

    foreach state [states [llength $names]] {
        result $results leakage {*}$state output
        result $results leakage {*}$state power
    }
}

# The count of CLK slews, from the fastest on, at which a toggle cell toggled once on every
# rising edge. Each slew's check is 1 where it did and 0 where it did not.
proc ::lutrim::char::reach {results} {
    variable slews
    set count ""
    foreach i [indices $slews] {
        set works [result $results toggle $i]
        if {$works != 0 && $works != 1} {
            ::lutrim::fail "the toggle check at slew $i is neither 0 nor 1 ($works)"
        }
        if {$works == 0 && $count eq ""} {
            set count $i
        }
    }
    return [expr {$count eq "" ? [llength $slews] : $count}]
}

# The count of CLK slews, from the fastest on, at which a toggle cell toggled at every condition
# of the slew check. lutrim char adds it to each library corner's results.
proc ::lutrim::char::bound {results} {
    variable slews
    set value [result $results toggle bound]
    if {![string is double -strict $value] || $value != floor($value) || $value < 0 || $value > [llength $slews]} {
        ::lutrim::fail "the slew check's bound is no count of slews from 0 to [llength $slews] ($value)"
    }
    return [expr {int($value)}]
}

# the least reach of a dict of conditions and reaches, with the conditions that give it
proc ::lutrim::char::least_reach {reaches} {
    if {[dict size $reaches] == 0} {
        ::lutrim::fail "the slew check has no condition"
    }
    set least ""
    dict for {condition reach} $reaches {
        if {$least eq "" || $reach < $least} {
            set least $reach
            set where [list $condition]
        } elseif {$reach == $least} {
            lappend where $condition
        }
    }
    return [list $least $where]
}

# the last slew of a reach in words, and the first one past it
proc ::lutrim::char::reached {reach} {
    variable slews
    if {$reach == 0} {
        return "none, not even [lindex $slews 0] ns"
    }
    return "[lindex $slews $reach-1] ns[expr {$reach < [llength $slews] ? ", not at [lindex $slews $reach] ns" : ""}]"
}

# the pulse width slews within the tables of the first reach slews
proc ::lutrim::char::pulse_slews {reach} {
    variable constraint_slews
    return [lmap slew $constraint_slews {
        if {[covering $slew] >= $reach} break
        set slew
    }]
}

# Every energy is positive, and its window ended after the cell had settled: the supply
# power of the window's last two tenths of a ns, scaled to its length, moved by less than
# a share of the energy. An output edge's energy changes little from the lightest load to the heaviest.
proc ::lutrim::char::check_energies {results {pins {clock data}} {reach ""}} {
    variable slews
    variable loads
    variable tail_share
    variable tail_floor
    variable load_energy_factor
    set reached [lrange [indices $slews] 0 [expr {$reach eq "" ? "end" : $reach - 1}]]
    set windows {}
    foreach i $reached {
        foreach j [indices $loads] {
            lappend windows [list delay $i $j]
        }
        foreach pin $pins {
            foreach level {0 1} {
                lappend windows [list $pin $i $level]
            }
        }
    }
    foreach window $windows {
        foreach edge {rise fall} {
            set energy [result $results {*}$window ${edge}_power]
            if {$energy < 0} {
                ::lutrim::fail "[join $window] ${edge}_power is negative ([format %.4g $energy] J)"
            }
            set tail [result $results {*}$window ${edge}_tail]
            if {$tail > $tail_share * abs($energy) && $tail > $tail_floor} {
                ::lutrim::fail "[join $window] ${edge}_power: the supply still moves at the window's end\
                    ([format %.3g $tail] J over the window against [format %.3g $energy] J), so the window is too short"
            }
        }
    }
    set last [expr {[llength $loads] - 1}]
    foreach i $reached {
        foreach edge {rise fall} {
            set light [result $results delay $i 0 ${edge}_power]
            set heavy [result $results delay $i $last ${edge}_power]
            if {$light <= 0 || $heavy < $light / $load_energy_factor || $heavy > $light * $load_energy_factor} {
                ::lutrim::fail "${edge}_power at slew $i is [format %.4g $heavy] J at [lindex $loads end] pF against\
                    [format %.4g $light] J at [lindex $loads 0] pF, not within a factor of $load_energy_factor"
            }
        }
    }
}

proc ::lutrim::char::indices {list} {
    set out {}
    for {set index 0} {$index < [llength $list]} {incr index} {
        lappend out $index
    }
    return $out
}

# Liberty writing

proc ::lutrim::char::row {values} {
    return "\"[join [lmap value $values {format %.6g $value}] {, }]\""
}

# A table of results, whose key holds @i and @j for the indices. With override set it
# states its first index, where that is shorter than the template's.
proc ::lutrim::char::table {indent group template results scale key index1 {index2 {}} {override 0}} {
    set lines [list "$indent$group ($template) \{"]
    if {$override} {
        lappend lines "$indent  index_1 ([row $index1]);"
    }
    set rows {}
    foreach i [indices $index1] {
        if {[llength $index2] == 0} {
            lappend rows [row [list [expr {$scale * [result $results {*}[string map [list @i $i] $key]]}]]]
            continue
        }
        set values {}
        foreach j [indices $index2] {
            lappend values [expr {$scale * [result $results {*}[string map [list @i $i @j $j] $key]]}]
        }
        lappend rows [row $values]
    }
    if {[llength $index2] == 0} {
        set rows [list [row [lmap row $rows {string trim $row \"}]]]
    }
    lappend lines "$indent  values ( \\"
    set last [expr {[llength $rows] - 1}]
    foreach r $rows index [indices $rows] {
        lappend lines "$indent    $r[expr {$index < $last ? ", \\" : " \\"}]"
    }
    lappend lines "$indent  );" "$indent\}"
    return $lines
}

proc ::lutrim::char::area {cell} {
    variable library_cells
    variable kit_lef
    if {$cell in $library_cells} {
        set path [::lutrim::path build lef $cell.lef]
    } else {
        if {![info exists ::env(PDK_ROOT)] || [string trim $::env(PDK_ROOT)] eq ""} {
            ::lutrim::fail "PDK_ROOT is not set, so the kit's LEF of $cell cannot be read"
        }
        set path [file join $::env(PDK_ROOT) {*}$kit_lef]
    }
    set text [::lutrim::read_file LEF $path]

    # the kit's LEF holds every cell, so the SIZE is taken inside the cell's own MACRO
    if {![regexp -line "^\\s*MACRO\\s+$cell\\s*\$" $text found]} {
        ::lutrim::fail "[::lutrim::relative $path] has no MACRO $cell"
    }
    set text [string range $text [string first $found $text] end]
    if {![regexp -line "^\\s*END\\s+$cell\\s*\$" $text last]} {
        ::lutrim::fail "[::lutrim::relative $path] has no END $cell"
    }
    set text [string range $text 0 [string first $last $text]]
    if {![regexp {\ySIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        ::lutrim::fail "[::lutrim::relative $path] has no SIZE line for $cell"
    }
    return [expr {$width * $height}]
}

# Leakage in each state of the kind's clock, data where it has one, and stored value, and
# the cell's figure as their mean
proc ::lutrim::char::leakage_lines {results kind} {
    variable settled
    variable vdd
    set pins [list [dict get $kind clock]]
    if {[dict exists $kind data]} {
        lappend pins [dict get $kind data]
    }
    lappend pins [dict get $kind output]
    set lines {}
    set total 0.0
    set count 0
    foreach state [states [llength $pins]] {
        set value [expr {1e12 * [result $results leakage {*}$state power]}]
        set total [expr {$total + $value}]
        incr count
        set when [join [lmap pin $pins level $state {expr {$level ? $pin : "!$pin"}}] &]
        set output [result $results leakage {*}$state output]
        if {abs($output - [lindex $state end] * $vdd) > $settled * $vdd} {
            lappend lines "    /* the operating point of $when does not hold Q, so this is the point it settles to */"
        }
        lappend lines "    leakage_power () \{" "      value : [format %.6g $value];" \
            "      when : \"$when\";" "    \}"
    }
    return [linsert $lines 0 "    cell_leakage_power : [format %.6g [expr {$total / $count}]];"]
}

# the pin's capacitance, the mean of its rise and fall figures
proc ::lutrim::char::capacitance_lines {results role} {
    set rise [result $results pin $role rise_capacitance]
    set fall [result $results pin $role fall_capacitance]
    return [list \
        "      capacitance : [format %.6g [expr {1e12 * ($rise + $fall) / 2}]];" \
        "      rise_capacitance : [format %.6g [expr {1e12 * $rise}]];" \
        "      fall_capacitance : [format %.6g [expr {1e12 * $fall}]];"]
}

# The least high phase is the rise constraint and the least low phase the fall constraint,
# each the larger of the two values that the search names rise and fall.
proc ::lutrim::char::pulse_lines {results clock widths override} {
    set larger [dict create]
    foreach phase {high low} {
        foreach j [indices $widths] {
            dict set larger "pulse $phase $j" [larger [result $results pulse $phase rise $j] [result $results pulse $phase fall $j]]
        }
    }
    set lines [list "      timing () \{" "        related_pin : \"$clock\";" "        timing_type : min_pulse_width;"]
    foreach phase {high low} group {rise_constraint fall_constraint} {
        lappend lines {*}[table "        " $group mpw_4 $larger 1e9 "pulse $phase @i" $widths {} $override]
    }
    lappend lines "      \}"
    return $lines
}

# the output pin, with its clock arc and the energy of its edges over the first slews given
proc ::lutrim::char::output_lines {results clock output slews override} {
    variable loads
    set lines [list "    pin ($output) \{" "      direction : output;" "      function : \"IQ\";" \
        "      max_capacitance : [lindex $loads end];" \
        "      timing () \{" "        related_pin : \"$clock\";" "        timing_type : rising_edge;" \
        "        timing_sense : non_unate;"]
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines {*}[table "        " $name delay_7x7 $results 1e9 "delay @i @j $name" $slews $loads $override]
    }
    lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$clock\";"
    foreach name {rise_power fall_power} {
        lappend lines {*}[table "        " $name power_7x7 $results 1e12 "delay @i @j $name" $slews $loads $override]
    }
    lappend lines "      \}" "    \}"
    return $lines
}

proc ::lutrim::char::dff_cell {cell kind results} {
    variable slews
    variable constraint_slews
    set clock [dict get $kind clock]
    set data [dict get $kind data]
    set output [dict get $kind output]

    set lines [list "  cell ($cell) \{" "    area : [format %.6g [area $cell]];"]
    lappend lines {*}[leakage_lines $results $kind]
    lappend lines "    ff (IQ, IQN) \{" "      clocked_on : \"$clock\";" "      next_state : \"$data\";" "    \}"

    # clock pin
    lappend lines "    pin ($clock) \{" "      direction : input;" "      clock : true;" \
        {*}[capacitance_lines $results clock] {*}[pulse_lines $results $clock $constraint_slews 0]
    foreach level {0 1} when [list "!$data&!$output" "$data&$output"] {
        lappend lines "      internal_power () \{" "        when : \"$when\";"
        lappend lines {*}[table "        " rise_power passive_7 $results 1e12 "clock @i $level rise_power" $slews]
        lappend lines {*}[table "        " fall_power passive_7 $results 1e12 "clock @i $level fall_power" $slews]
        lappend lines "      \}"
    }
    lappend lines "    \}"

    # data pin
    lappend lines "    pin ($data) \{" "      direction : input;" {*}[capacitance_lines $results data]
    foreach check {setup hold} {
        lappend lines "      timing () \{" "        related_pin : \"$clock\";" "        timing_type : ${check}_rising;"
        foreach edge {rise fall} {
            lappend lines {*}[table "        " ${edge}_constraint constraint_4x4 $results 1e9 \
                "$check $edge @i @j" $constraint_slews $constraint_slews]
        }
        lappend lines "      \}"
    }
    foreach level {0 1} when [list "!$clock" $clock] {
        lappend lines "      internal_power () \{" "        when : \"$when\";"
        lappend lines {*}[table "        " rise_power passive_7 $results 1e12 "data @i $level rise_power" $slews]
        lappend lines {*}[table "        " fall_power passive_7 $results 1e12 "data @i $level fall_power" $slews]
        lappend lines "      \}"
    }
    lappend lines "    \}"

    lappend lines {*}[output_lines $results $clock $output $slews 0] "  \}"
    return $lines
}

# A flip-flop whose next state is its own inverse. Its tables stop at the last CLK slew at
# which it toggles at every condition of the slew check, where max_transition lies. The energy
# of a rising CLK edge lies in the output's arc, because every one moves Q, so CLK carries only
# that of its falling edge.
proc ::lutrim::char::toggle_cell {cell kind results} {
    variable slews
    set clock [dict get $kind clock]
    set output [dict get $kind output]
    set reach [bound $results]
    set cut [expr {$reach < [llength $slews]}]
    set reached [lrange $slews 0 $reach-1]
    set widths [pulse_slews $reach]

    set lines [list "  cell ($cell) \{" "    area : [format %.6g [area $cell]];"]
    lappend lines {*}[leakage_lines $results $kind]
    lappend lines "    ff (IQ, IQN) \{" "      clocked_on : \"$clock\";" "      next_state : \"IQN\";" "    \}"

    lappend lines "    pin ($clock) \{" "      direction : input;" "      clock : true;" \
        "      max_transition : [lindex $reached end];" {*}[capacitance_lines $results clock] \
        {*}[pulse_lines $results $clock $widths [expr {[llength $widths] < 4}]]
    # a clock run starts from its level and toggles Q, so its falling edge holds the other one
    foreach level {1 0} when [list "!$output" $output] {
        lappend lines "      internal_power () \{" "        when : \"$when\";"
        lappend lines {*}[table "        " fall_power passive_7 $results 1e12 "clock @i $level fall_power" $reached {} $cut]
        lappend lines "      \}"
    }
    lappend lines "    \}"

    lappend lines {*}[output_lines $results $clock $output $reached $cut] "  \}"
    return $lines
}

# the conditions of the slew check in words, the library corners among them
proc ::lutrim::char::slew_conditions {} {
    variable corners
    variable slew_corners
    set temps [dict create]
    dict for {name settings} [dict merge $corners $slew_corners] {
        dict lappend temps "[dict get $settings process] [dict get $settings vdd] V" [dict get $settings temp]
    }
    set parts [lmap {supply list} $temps {
        set list [lsort -integer -unique $list]
        string cat $supply " at " [join [lrange $list 0 end-1] ", "] [expr {[llength $list] > 1 ? " and " : ""}] [lindex $list end] " C"
    }]
    return [join $parts "; "]
}

proc ::lutrim::char::liberty {corner cells} {
    variable slews
    variable loads
    variable constraint_slews
    variable delay_threshold
    variable slew_low
    variable slew_high
    variable settled
    variable halvings
    variable bracket
    variable guess_below
    variable guess_above
    variable guess_halvings
    variable judge_after
    variable pulse_span
    variable toggle_pulse
    variable settle
    set settings [corner $corner]
    set name [dict get $settings library]
    variable vdd [dict get $settings vdd]
    set temp [dict get $settings temp]
    set percent [format %g [expr {100 * $delay_threshold}]]
    set low [format %g [expr {100 * $slew_low}]]
    set high [format %g [expr {100 * $slew_high}]]

    set lines [list \
        "/* generated by lutrim char from the netlists that signoff extract writes; do not edit */" \
        "/* inputs are straight ramps from rail to rail, so a ramp lasts the slew over [format %g [expr {$slew_high - $slew_low}]] */" \
        "/* setup and hold: the D edge is moved by $halvings halvings between [lindex $bracket 0] and [lindex $bracket 1] ns from the CLK edge; */" \
        "/* hold first by $guess_halvings halvings from [format %g [expr {1000 * $guess_below}]] ps below to [format %g [expr {1000 * $guess_above}]] ps above minus the setup, where that span holds the change */" \
        "/* until Q, $judge_after ns after the later edge's end, lies within [format %g [expr {100 * $settled}]] % of VDD of the value wanted */" \
        "/* the least pulse widths of CLK lie between 50 % crossings and take $halvings halvings from 1 to [format %g [expr {1000 * $pulse_span + 1}]] ps above the ramp */" \
        "/* by the same judge, the larger of the two D values; where the cell works 1 ps above the ramp, that is the figure */" \
        "/* a cell without D is clocked four times at each CLK slew at [slew_conditions], and its tables end at the */" \
        "/* last slew at which Q toggles once on every rising edge at all of them; its pulse widths take [lindex $toggle_pulse 1] halvings from 1 to [format %g [expr {1000 * [lindex $toggle_pulse 0] + 1}]] ps above the ramp */" \
        "/* energies are drawn from VDD, less leakage and the load's C V^2 where VDD charges it */" \
        "/* an energy window ends [lindex $settle 0] ns plus [lindex $settle 1] ns per pF of load after the clock edge ends, once Q has settled */" \
        "/* leakage is the supply power at the DC operating point of each state, where a stopped clock leaves the cell */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  input_threshold_pct_rise : $percent;" \
        "  input_threshold_pct_fall : $percent;" \
        "  output_threshold_pct_rise : $percent;" \
        "  output_threshold_pct_fall : $percent;" \
        "  slew_lower_threshold_pct_rise : $low;" \
        "  slew_lower_threshold_pct_fall : $low;" \
        "  slew_upper_threshold_pct_rise : $high;" \
        "  slew_upper_threshold_pct_fall : $high;" \
        "  slew_derate_from_library : 1;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  lu_table_template (delay_7x7) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([row $slews]);" \
        "    index_2 ([row $loads]);" \
        "  \}" \
        "  lu_table_template (constraint_4x4) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    variable_2 : related_pin_transition;" \
        "    index_1 ([row $constraint_slews]);" \
        "    index_2 ([row $constraint_slews]);" \
        "  \}" \
        "  power_lut_template (power_7x7) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([row $slews]);" \
        "    index_2 ([row $loads]);" \
        "  \}" \
        "  lu_table_template (mpw_4) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    index_1 ([row $constraint_slews]);" \
        "  \}" \
        "  power_lut_template (passive_7) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 ([row $slews]);" \
        "  \}"]
    dict for {cell results} $cells {
        set kind [kind $cell]
        lappend lines {*}[[dict get $kind kind]_cell $cell $kind $results]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Verilog model with specify delays from the typical tables

proc ::lutrim::char::larger {a b} {
    return [expr {$a >= $b ? $a : $b}]
}

proc ::lutrim::char::verilog {cell results library} {
    variable slews
    variable loads
    variable constraint_slews
    variable specify_point
    set kind [kind $cell]
    set clock [dict get $kind clock]
    set output [dict get $kind output]
    lassign $specify_point i j
    set rise [expr {1e9 * [result $results delay $i $j cell_rise]}]
    set fall [expr {1e9 * [result $results delay $i $j cell_fall]}]
    if {[dict get $kind kind] eq "toggle"} {
        # No input sets the state, which would stay unknown from an unknown start. The model
        # starts low, as Liberty's state does at power-up, so that Q has known levels to check.
        return [join [list \
            "// generated by lutrim char from the table of lib/$library.lib; do not edit" \
            "// delays at a $clock slew of [lindex $slews $i] ns and a load of [lindex $loads $j] pF;" \
            "// the cell has no reset, and the model starts with $output low" \
            "`timescale 1ns/1ps" \
            "module $cell ($output, $clock);" \
            "    output $output;" \
            "    input $clock;" \
            "    reg stored;" \
            "" \
            "    initial stored = 1'b0;" \
            "" \
            "    assign $output = stored;" \
            "" \
            "    always @(posedge $clock)" \
            "        stored <= !stored;" \
            "" \
            "    specify" \
            "        (posedge $clock => ($output -: $output)) = ([format %.4f $rise], [format %.4f $fall]);" \
            "    endspecify" \
            "endmodule"] \n]\n
    }
    if {[dict get $kind kind] ne "dff"} {
        ::lutrim::fail "no Verilog writer for the kind of $cell"
    }
    set data [dict get $kind data]
    # one setup and one hold for both D edges, so each takes the larger
    set setup [expr {1e9 * [larger [result $results setup rise 0 0] [result $results setup fall 0 0]]}]
    set hold [expr {1e9 * [larger [result $results hold rise 0 0] [result $results hold fall 0 0]]}]
    return [join [list \
        "// generated by lutrim char from the table of lib/$library.lib; do not edit" \
        "// delays at a $clock slew of [lindex $slews $i] ns and a load of [lindex $loads $j] pF," \
        "// setup and hold at $data and $clock slews of [lindex $constraint_slews 0] ns" \
        "`timescale 1ns/1ps" \
        "module $cell ($output, $clock, $data);" \
        "    output $output;" \
        "    input $clock;" \
        "    input $data;" \
        "    reg stored;" \
        "" \
        "    assign $output = stored;" \
        "" \
        "    always @(posedge $clock)" \
        "        stored <= $data;" \
        "" \
        "    specify" \
        "        (posedge $clock => ($output +: $data)) = ([format %.4f $rise], [format %.4f $fall]);" \
        "        \$setuphold(posedge $clock, $data, [format %.4f $setup], [format %.4f $hold]);" \
        "    endspecify" \
        "endmodule"] \n]\n
}

# ngspice runs, one session for each corner and cell, side by side

proc ::lutrim::char::start {deck log} {
    # a pipe can't have its output redirected in Tcl, so the shell writes the log
    set command [list sh -c {exec "$@" > "$0" 2>&1 < /dev/null} $log env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 \
        SPICE_USERINIT_DIR=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice] \
        ngspice -b $deck]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    return $channel
}

proc ::lutrim::char::finished {channel key} {
    variable running
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set running $key [expr {$status ? "ngspice failed: [::lutrim::first_line $message]" : "done"}]
}

proc ::lutrim::char::simulate {jobs} {
    variable running [dict create]
    dict for {key job} $jobs {
        lassign $job deck log
        dict set running $key running
        set channel [start $deck $log]
        fileevent $channel readable [list ::lutrim::char::finished $channel $key]
    }
    while {"running" in [dict values $running]} {
        vwait ::lutrim::char::running
    }
    dict for {key state} $running {
        if {$state ne "done"} {
            lassign [dict get $jobs $key] deck log
            ::lutrim::fail "$key: $state, see [::lutrim::relative $log]"
        }
    }
}

# the run as the comparison names it: command, date and the commit of lutrim's own code
proc ::lutrim::char::record {command} {
    set date [clock format [clock seconds] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
    set root [::lutrim::path]
    if {[auto_execok git] eq ""} {
        set commit "unknown (git not found)"
    } elseif {[catch {exec git -C $root rev-parse --show-toplevel 2>@1} top]
            || [file normalize $top] ne [file normalize $root]} {
        set commit "unknown ([::lutrim::relative $root] is not the top of a git work tree)"
    } elseif {[catch {exec git -C $root rev-parse --short HEAD 2>@1} head]} {
        set commit "unknown ([::lutrim::first_line $head])"
    } elseif {[catch {exec git -C $root status --porcelain --untracked-files=all -- bin lutrim 2>@1} status]} {
        set commit "$head, changes unknown ([::lutrim::first_line $status])"
    } else {
        set changed [lsort [lmap line [split [string trimright $status \n] \n] {string range $line 3 end}]]
        set commit $head
        if {[llength $changed] > 0} {
            append commit " with uncommitted changes to [join $changed {, }]"
        }
    }
    return [list command $command date $date commit $commit]
}

proc ::lutrim::char::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a deck is written only once it fits its edges with an ideal cell in place of the real one
proc ::lutrim::char::write_deck {path text} {
    set findings [::lutrim::deck::check $text]
    if {[llength $findings]} {
        ::lutrim::fail "[::lutrim::relative $path] does not fit its edges ([llength $findings] findings), first at line [lindex $findings 0]"
    }
    write $path $text
}

proc ::lutrim::command::char {args} {
    set cells $args
    if {$cells eq "all"} {
        set cells $::lutrim::char::library_cells
    }
    if {[llength $cells] == 0} {
        ::lutrim::fail "char needs a cell name or all"
    }
    ::lutrim::kit::check
    set corners [dict keys $::lutrim::char::corners]
    set record [::lutrim::char::record "bin/lutrim char [join $args]"]

    set jobs [dict create]
    foreach cell $cells {
        ::lutrim::char::kind $cell
        set netlist [::lutrim::path build extracted $cell.spice]
        if {![file isfile $netlist]} {
            ::lutrim::fail "no extracted netlist [::lutrim::relative $netlist]; run signoff extract first"
        }
        foreach corner $corners {
            set folder [::lutrim::path build char $corner]
            foreach session [dict keys [::lutrim::char::cell_sessions $cell]] {
                set deck [file join $folder $cell.$session.sp]
                ::lutrim::char::write_deck $deck [::lutrim::char::deck $cell $netlist $corner $session]
                dict set jobs "$cell at $corner, $session" [list $deck [file join $folder $cell.$session.log]]
            }
        }
        if {[dict get [::lutrim::char::kind $cell] kind] eq "toggle"} {
            foreach corner [dict keys $::lutrim::char::slew_corners] {
                set folder [::lutrim::path build char $corner]
                set deck [file join $folder $cell.slew.sp]
                ::lutrim::char::write_deck $deck [::lutrim::char::slew_deck $cell $netlist $corner]
                dict set jobs "$cell at $corner, slew check" [list $deck [file join $folder $cell.slew.log]]
            }
        }
        set folder [::lutrim::path build char tt]
        set deck [file join $folder $cell.cross.sp]
        ::lutrim::char::write_deck $deck [::lutrim::char::cross_deck $cell $netlist]
        dict set jobs "second simulation of $cell" [list $deck [file join $folder $cell.cross.log]]
    }
    ::lutrim::char::simulate $jobs

    # results are kept per cell, so that a library is written from every cell's last run
    foreach cell $cells {
        set kind [::lutrim::char::kind $cell]
        set found [dict create]
        foreach corner $corners {
            dict set found $corner [::lutrim::char::read_sessions [::lutrim::path build char $corner] $cell]
        }

        # a toggle cell's CLK max_transition: the least reach of its library corners and slew check
        if {[dict get $kind kind] eq "toggle"} {
            set reaches [dict create]
            dict for {corner results} $found {
                dict set reaches $corner [::lutrim::char::reach $results]
            }
            foreach corner [dict keys $::lutrim::char::slew_corners] {
                dict set reaches $corner [::lutrim::char::reach \
                    [::lutrim::char::read_results [::lutrim::path build char $corner $cell.slew.log]]]
            }
            dict for {corner reach} $reaches {
                puts "$cell at $corner: toggles up to a CLK slew of [::lutrim::char::reached $reach]"
            }
            lassign [::lutrim::char::least_reach $reaches] bound where
            puts "$cell: CLK max_transition [::lutrim::char::reached $bound], set at [join $where {, }]"
            dict for {corner results} $found {
                dict set found $corner "toggle bound" $bound
            }
        }

        foreach corner $corners {
            set folder [::lutrim::path build char $corner]
            set results [dict get $found $corner]
            set ::lutrim::char::vdd [dict get [::lutrim::char::corner $corner] vdd]
            ::lutrim::char::check $results [dict get $kind kind]
            ::lutrim::char::write [file join $folder $cell.results] $results\n
            ::lutrim::char::write [file join $folder $cell.run] $record\n
        }
        set results [string trim [::lutrim::read_file "results of $cell" [::lutrim::path build char tt $cell.results]]]
        set cross [::lutrim::char::read_results [::lutrim::path build char tt $cell.cross.log]]
        set off 0
        set pins [expr {[dict exists $kind data] ? {clock data} : {clock}}]
        foreach check [::lutrim::char::cross_checks $results $cross $pins] {
            lassign $check ok line
            puts "$cell: $line"
            if {!$ok} {
                incr off
            }
        }
        if {$off} {
            ::lutrim::fail "$cell: $off of the second simulation's figures lie off the tt tables"
        }
    }

    # only library cells go into the Liberty, the datasheet and a Verilog model
    set members {}
    foreach cell $cells {
        if {$cell in $::lutrim::char::library_cells} {
            lappend members $cell
        } else {
            puts "$cell: not a library cell, so results only: [::lutrim::relative [::lutrim::path build char]]/CORNER/$cell.results"
        }
    }
    if {[llength $members] == 0} {
        return
    }

    foreach corner $corners {
        set folder [::lutrim::path build char $corner]
        set library [dict get [::lutrim::char::corner $corner] library]
        set found [dict create]
        foreach cell $::lutrim::char::library_cells {
            set path [file join $folder $cell.results]
            dict set found $cell [string trim [::lutrim::read_file "results of $cell" $path]]
        }
        set lib [::lutrim::path build lib $library.lib]
        ::lutrim::char::write $lib [::lutrim::char::liberty $corner $found]
        puts "$corner: [::lutrim::relative $lib]"
    }

    set rows {}
    foreach cell $::lutrim::char::library_cells {
        foreach corner $corners {
            set results [string trim [::lutrim::read_file "results of $cell" \
                [::lutrim::path build char $corner $cell.results]]]
            lappend rows [::lutrim::char::datasheet_row $cell $corner $results]
        }
    }
    set sheet [::lutrim::path build char datasheet.rst]
    ::lutrim::char::write $sheet [::lutrim::char::datasheet $rows]
    puts -nonewline [::lutrim::char::datasheet $rows]

    set typical [dict get [::lutrim::char::corner tt] library]
    foreach cell $members {
        set results [string trim [::lutrim::read_file "results of $cell" \
            [::lutrim::path build char tt $cell.results]]]
        set model [::lutrim::path build verilog $cell.v]
        ::lutrim::char::write $model [::lutrim::char::verilog $cell $results $typical]
        puts "$cell: [::lutrim::relative $model]"
    }
}

# Second simulation at tt: a free-running clock with D toggling every period. It shares no source,
# time step or window with the characterisation runs.

namespace eval ::lutrim::char {
    # delays at slew index 1 and the heaviest load, where rise and fall differ by a fifth
    variable cross_point {1 6}
    variable cross_tolerance {delay 0.03 capacitance 0.10 energy 0.10}
    variable cross_period 6.0
}

proc ::lutrim::char::cross_deck {cell netlist} {
    variable slews
    variable loads
    variable cross_point
    variable cross_period
    variable vdd [dict get [corner tt] vdd]
    set settings [corner tt]
    set nodes [nodes $cell $netlist]
    set kind [kind $cell]
    lassign $cross_point i j
    set edge [ns [ramp [lindex $slews $i]]]
    set period $cross_period
    set half [expr {$period / 2}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set lines [list \
        "* run at tt, $vdd v, [dict get $settings temp] c: second simulation of $cell" \
        ".lib $models mos_tt" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $settings temp]" \
        ".param vdd = $vdd" \
        ".param load = [lindex $loads $j]p" \
        "vpower power 0 {vdd}" \
        "vground ground 0 0" \
        "vclock clock 0 pulse(0 {vdd} 1n $edge $edge [ns [expr {$half - [ramp [lindex $slews $i]]}]] [ns $period])"]
    if {[dict exists $kind data]} {
        lappend lines "vdata data 0 pulse(0 {vdd} [ns [expr {1 + 1.5 * $period / 2}]] $edge $edge [ns [expr {$period - [ramp [lindex $slews $i]]}]] [ns [expr {2 * $period}]])"
    }
    lappend lines "xcell $nodes $cell" "cload output 0 {load}"
    if {[dict get $kind kind] eq "toggle"} {
        # Q starts high, so that it rises on the fourth edge and falls on the fifth as a flip-flop's does
        lappend lines {*}[state_lines $kind 1]
    }
    lappend lines "" ".control" "set noaskquit" "set num_threads=1"

    # The fourth and fifth rising clock edges, once the pattern repeats. Q is counted only from
    # each edge on, because the operating point at the start leaves some cells with Q high.
    set fourth [expr {1 + 3 * $period}]
    set fifth [expr {$fourth + $period}]
    set from [expr {$fourth - 0.1}]
    set to [expr {$from + 2 * $period}]
    set stop [expr {$to + 0.2}]
    lappend lines \
        "tran 1p [ns $stop]" \
        "meas tran rise trig v(clock) val=[volts 0.5] rise=4 targ v(output) val=[volts 0.5] td=[ns $fourth] rise=1" \
        "meas tran fall trig v(clock) val=[volts 0.5] rise=5 targ v(output) val=[volts 0.5] td=[ns $fifth] fall=1" \
        [echo cross delay rise rise] [echo cross delay fall fall] \
        "alterparam load = [lindex $loads 0]p" "reset" \
        "tran 1p [ns $stop]" \
        "let supply_power = -[volts 1] * i(vpower)" \
        "meas tran energy integ supply_power from=[ns $from] to=[ns $to]" \
        [echo cross energy energy]

    # charge from the clock source over its four edges, and from the D source over its two
    lappend lines \
        "let clock_current = abs(i(vclock))" \
        "meas tran clock_charge integ clock_current from=[ns $from] to=[ns $to]" \
        "let capacitance = clock_charge / (4 * [volts 1])" \
        [echo cross capacitance clock capacitance]
    if {[dict exists $kind data]} {
        set first_data [expr {1 + 0.75 * $period}]
        while {$first_data < $from} {
            set first_data [expr {$first_data + $period}]
        }
        set second_data [expr {$first_data + $period}]
        lappend lines \
            "meas tran data_first integ i(vdata) from=[ns $first_data] to=[ns [expr {$first_data + 1}]]" \
            "meas tran data_second integ i(vdata) from=[ns $second_data] to=[ns [expr {$second_data + 1}]]" \
            "let capacitance = (abs(data_first) + abs(data_second)) / (2 * [volts 1])" \
            [echo cross capacitance data capacitance]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the second simulation's figures against the tables, as {ok line} pairs
proc ::lutrim::char::cross_compare {label measured expected kind} {
    variable cross_tolerance
    set share [dict get $cross_tolerance $kind]
    if {$expected <= 0} {
        return [list 0 [format "%-28s %10.4g  table %10.4g  (no positive table value)  OFF" $label $measured $expected]]
    }
    set off [expr {($measured - $expected) / $expected}]
    set ok [expr {abs($off) <= $share}]
    return [list $ok [format "%-28s %10.4g  table %10.4g  %+6.1f %%  (within %g %%)  %s" \
        $label $measured $expected [expr {100 * $off}] [expr {100 * $share}] [expr {$ok ? "ok" : "OFF"}]]]
}

# The second simulation against the tables of a cell with these input pins. A toggle cell
# has no D, and its clock runs fall with Q at each level as a flip-flop's do.
proc ::lutrim::char::cross_checks {results cross {pins {clock data}}} {
    variable cross_point
    variable loads
    variable vdd [dict get [corner tt] vdd]
    lassign $cross_point i j
    set checks {}
    foreach edge {rise fall} {
        lappend checks [cross_compare "delay $edge, slew $i, load $j" \
            [result $cross cross delay $edge] [result $results delay $i $j cell_$edge] delay]
    }
    # the charge of two rising and two falling edges over four swings against the mean of rise and fall
    foreach pin $pins {
        set table [expr {([result $results pin $pin rise_capacitance] + [result $results pin $pin fall_capacitance]) / 2}]
        lappend checks [cross_compare "capacitance $pin" [result $cross cross capacitance $pin] $table capacitance]
    }
    # one period pair holds one event of each kind at the lightest load
    set parts [list \
        [result $results delay $i 0 rise_power] [result $results delay $i 0 fall_power] \
        [result $results clock $i 1 fall_power] [result $results clock $i 0 fall_power]]
    if {"data" in $pins} {
        lappend parts [result $results data $i 0 rise_power] [result $results data $i 0 fall_power]
    }
    lappend parts [expr {[lindex $loads 0] * 1e-12 * $vdd * $vdd}]
    set sum 0.0
    foreach part $parts {
        set sum [expr {$sum + $part}]
    }
    lappend checks [cross_compare "energy of two periods" [result $cross cross energy] $sum energy]
    return $checks
}

# datasheet rows of the row cells, from the results that the Liberty files hold

proc ::lutrim::char::between {x x0 x1 y0 y1} {
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc ::lutrim::char::datasheet_row {cell corner results} {
    variable loads
    variable slews
    variable vdd [dict get [corner $corner] vdd]
    set kind [kind $cell]
    set flop [dict exists $kind data]
    set i 1
    # a fan-out of one is the D pin of the same cell, or the CLK pin of a cell without D, between the first two loads
    set pin [expr {$flop ? "data" : "clock"}]
    set fanout [expr {1e12 * ([result $results pin $pin rise_capacitance] + [result $results pin $pin fall_capacitance]) / 2}]
    set delays {}
    foreach name {cell_rise cell_fall} {
        lappend delays [between $fanout [lindex $loads 0] [lindex $loads 1] \
            [result $results delay $i 0 $name] [result $results delay $i 1 $name]]
    }
    set standard [larger [result $results delay $i 1 cell_rise] [result $results delay $i 1 cell_fall]]
    set toggle [expr {([result $results delay $i 0 rise_power] + [result $results delay $i 0 fall_power] \
        + [result $results clock $i 1 fall_power] + [result $results clock $i 0 fall_power]) / 2}]
    # a toggle cell has no setup or hold, and no clock edge that leaves Q as it is
    set constraints {- -}
    set idle -
    if {$flop} {
        set setup [larger [result $results setup rise 0 0] [result $results setup fall 0 0]]
        set hold [larger [result $results hold rise 0 0] [result $results hold fall 0 0]]
        set constraints [list [format %.0f [expr {1e12 * $setup}]] [format %.0f [expr {1e12 * $hold}]]]
        set idle [format %.1f [expr {1e15 * ([result $results clock $i 0 rise_power] + [result $results clock $i 0 fall_power] \
            + [result $results clock $i 1 rise_power] + [result $results clock $i 1 fall_power]) / 2}]]
    }
    set powers [lmap state [states [expr {$flop ? 3 : 2}]] {
        result $results leakage {*}$state power
    }]
    set powers [lsort -real $powers]
    set widths [lmap phase {high low} {
        larger [result $results pulse $phase rise 0] [result $results pulse $phase fall 0]
    }]
    return [list $cell $corner [format %.2f [area $cell]] \
        [format %.0f [expr {1e12 * [larger {*}$delays]}]] [format %.0f [expr {1e12 * $standard}]] \
        {*}$constraints {*}[lmap width $widths {format %.0f [expr {1e12 * $width}]}] \
        [format %.1f [expr {1e15 * $toggle}]] $idle \
        [format %.2f [expr {1e9 * [lindex $powers 0]}]] [format %.2f [expr {1e9 * [lindex $powers end]}]]]
}

namespace eval ::lutrim::char {
    variable datasheet_header {cell corner {area um2} {FO1 ps} {23.4 fF ps} {setup ps} {hold ps} {pulse high ps} {pulse low ps} {toggle fJ} {idle fJ} {leak min nW} {leak max nW}}
}

proc ::lutrim::char::datasheet {rows} {
    variable datasheet_header
    return [grid $datasheet_header $rows]
}

# a reStructuredText simple table
proc ::lutrim::char::grid {header rows} {
    set widths {}
    foreach index [indices $header] {
        set width [string length [lindex $header $index]]
        foreach row $rows {
            set width [expr {max($width, [string length [lindex $row $index]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    foreach row [concat [list $header] $rows] {
        lappend lines [string trimright [join [lmap value $row width $widths {format %-${width}s $value}] " "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]\n
}
