namespace eval ::lutrim::hand {
    # typical ohm per square (rppdG2_rspec and rsilG2_rspec of the kit's PCell data) and one
    # head's resistance times its width in ohm um (rzspec of the model cards)
    variable sheets {rppd {260.0 35.0} rsil {7.0 4.5}}
    # base-emitter voltage of an HBT at 0.3 to 0.7 mA per emitter, typical, 25 C
    variable vbe 0.86
    # where a two-level tail needs VBE closer than that: 0.86 V at 0.8 mA an emitter (the plan's
    # figure), moving by kT/q = 25.69 mV at 25 C for each factor e of current
    variable vbe_current 0.8
    variable thermal 0.02569
    # the bench's emitter follower in front of each lower input: its rppd pull-down, w and l in um
    variable follower_pulldown {0.5 6.1}
    # how far a figure may lie from its check, as a share of the check
    variable tolerance {
        tail_ma 0.10 swing_mv 0.10 emitter_ma 0.05 swing_tran_mv 0.05 power_mw 0.05
        delay_ps 0.25 delay_fo3_ps 0.25 delay_upper_ps 0.25 delay_lower_ps 0.25
        fmax_ghz 0.10 vce_max_v 0.20 slower_edge 0.001 rppd_ma_per_um 0.10 rsil_ma_per_um 0.10
        fmin_mhz 0.20 clock_max_mhz 0.15 toggle_ghz 0.10 self_ghz 0.10 icc_ma 0.05 icc_pp_pct 0.10
    }
    # a number as ngspice prints it
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    # where the checks hold
    variable corner tt
    variable temp 25
    variable vdd 2.5
    # where the tspc checks hold: corner fh, whose title line names its process, ff
    variable leaky {ff 1.32 125}
    # where the counter's checks hold: tt at VDD
    variable typical_cmos {tt 1.2 25}
}

::lutrim::register hand "hand BENCH=LOG ..." \
    "check bench figures against hand calculations and second simulations"

# every 'name = number' line of an ngspice log, as a dict of lists
proc ::lutrim::hand::read_log {path} {
    variable number
    set text [::lutrim::read_file "run log" $path]

    set where {}
    set figures [dict create]
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[regexp {^Circuit: \* run at ([a-z]+), ([0-9.]+) v, (-?[0-9.]+) c} $line -> corner vdd temp]} {
            set where [list $corner $vdd $temp]
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S.*?)\s*$} $line -> name value]} {
            continue
        }
        # a measure may follow its value with where it was taken: at=, from= to=, targ= trig=
        if {![regexp "^($number)(?:\\s+(?:at|from|to|targ|trig)=\\s*$number)*\$" $value -> value]} {
            ::lutrim::fail "[::lutrim::relative $path]:$index: $name has no number: $value"
        }
        dict lappend figures $name [expr {double($value)}]
    }
    if {[llength $where] == 0} {
        ::lutrim::fail "[::lutrim::relative $path]: no line 'Circuit: * run at CORNER, VDD v, TEMP c'"
    }
    return [dict create where $where figures $figures path $path]
}

proc ::lutrim::hand::values {log name} {
    set figures [dict get $log figures]
    if {![dict exists $figures $name]} {
        ::lutrim::fail "[::lutrim::relative [dict get $log path]]: no figure $name"
    }
    return [dict get $figures $name]
}

proc ::lutrim::hand::value {log name} {
    set values [values $log $name]
    if {[llength $values] != 1} {
        ::lutrim::fail "[::lutrim::relative [dict get $log path]]: $name printed [llength $values] times, once expected"
    }
    return [lindex $values 0]
}

# load and tail rppd and emitter count of a cml_buf or cml_and2 schematic
proc ::lutrim::hand::cdl_sizes {path} {
    set text [::lutrim::read_file schematic $path]
    set sizes [dict create]
    foreach {instance key} {XRL1 load XRL2 load2 XRT tail} {
        if {![regexp -line "^$instance\\s+\\S+\\s+\\S+\\s+\\S+\\s+rppd\\s+w=(\[0-9.\]+)u\\s+l=(\[0-9.\]+)u\\s*\$" $text -> w l]} {
            ::lutrim::fail "[::lutrim::relative $path]: no rppd line for $instance"
        }
        dict set sizes $key [list $w $l]
    }
    if {[dict get $sizes load] ne [dict get $sizes load2]} {
        ::lutrim::fail "[::lutrim::relative $path]: the two loads differ"
    }
    if {![regexp -line {^XQ1\s.*\snpn13G2\s+Nx=([0-9]+)\s} $text -> nx]} {
        ::lutrim::fail "[::lutrim::relative $path]: no npn13G2 line for XQ1"
    }
    dict set sizes nx $nx
    return $sizes
}

# those of a cml_and2 schematic, and the rsil segments of its tail after the rppd
proc ::lutrim::hand::and2_sizes {path} {
    set sizes [cdl_sizes $path]
    set segments {}
    foreach line [split [::lutrim::read_file schematic $path] \n] {
        if {[regexp {^XRS[0-9]+\s} $line]} {
            if {![regexp {^XRS[0-9]+\s+\S+\s+\S+\s+\S+\s+rsil\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$} $line -> w l]} {
                ::lutrim::fail "[::lutrim::relative $path]: no rsil size in '$line'"
            }
            lappend segments [list $w $l]
        }
    }
    if {[llength $segments] == 0} {
        ::lutrim::fail "[::lutrim::relative $path]: no rsil segment of the tail"
    }
    dict set sizes rsil $segments
    return $sizes
}

# the clock follower of a cml_div2 schematic, with the sizes of the latch trees it names
proc ::lutrim::hand::div2_sizes {path} {
    set text [::lutrim::read_file schematic $path]
    if {![regexp -line {^XQF1\s+VCC\s+CK\s+CKL\s+VEE\s+npn13G2\s+Nx=([0-9]+)\s} $text -> nx]} {
        ::lutrim::fail "[::lutrim::relative $path]: no clock follower XQF1 on CK"
    }
    if {![regexp -line {^XRF1\s+CKL\s+VEE\s+VEE\s+rppd\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$} $text -> w l]} {
        ::lutrim::fail "[::lutrim::relative $path]: no rppd pull-down XRF1 of the clock follower"
    }
    set latches [lsort -unique [regexp -all -inline -line {\scml_latch_[lmh]\s*$} $text]]
    if {[llength $latches] != 1} {
        ::lutrim::fail "[::lutrim::relative $path]: the latches are not one cml_latch version"
    }
    set sizes [and2_sizes [::lutrim::path cells [string trim [lindex $latches 0]].cdl]]
    dict set sizes follower_nx $nx
    dict set sizes follower [list $w $l]
    return $sizes
}

proc ::lutrim::hand::is_number {value} {
    variable number
    return [regexp "^$number\$" $value]
}

# an rppd or rsil from its sheet and head resistance
proc ::lutrim::hand::resistor_ohm {material w l} {
    variable sheets
    if {![dict exists $sheets $material]} {
        ::lutrim::fail "no sheet resistance of $material"
    }
    if {![is_number $w] || ![is_number $l] || $w <= 0 || $l <= 0} {
        ::lutrim::fail "$material needs a positive width and length, not w=$w l=$l"
    }
    lassign [dict get $sheets $material] sheet head
    return [expr {$sheet * $l / $w + 2 * $head / $w}]
}

# VBE at a current in mA through one emitter
proc ::lutrim::hand::vbe_at {current} {
    variable vbe
    variable vbe_current
    variable thermal
    if {$current <= 0} {
        ::lutrim::fail "no VBE at an emitter current of $current mA"
    }
    return [expr {$vbe + $thermal * log($current / $vbe_current)}]
}

# one comparison, as {ok line}
proc ::lutrim::hand::compare {label figure measured check {kind ""}} {
    variable tolerance
    if {$kind eq ""} {
        set kind $figure
    }
    set share [dict get $tolerance $kind]
    if {![is_number $measured] || ![is_number $check]} {
        ::lutrim::fail "$label $figure: cannot compare $measured with $check"
    }
    # a check of no size or the wrong sense, as from a tail current of the wrong sign, is off
    if {$check <= 0} {
        return [list 0 [format "%-16s %-13s %10.4g  check %10.4g  (no positive check)  OFF" \
            $label $figure $measured $check]]
    }
    set off [expr {($measured - $check) / $check}]
    set ok [expr {abs($off) <= $share}]
    set line [format "%-16s %-13s %10.4g  check %10.4g  %+6.1f %%  (within %g %%)  %s" \
        $label $figure $measured $check [expr {100 * $off}] [expr {100 * $share}] \
        [expr {$ok ? "ok" : "OFF"}]]
    return [list $ok $line]
}

# a bound against a second simulation that works at it and fails at a slower value, as {ok line}
proc ::lutrim::hand::bracket {label figure bound wrong past wrong_past} {
    foreach value [list $bound $wrong $past $wrong_past] {
        if {![is_number $value]} {
            ::lutrim::fail "$label $figure: cannot bracket $bound with $value"
        }
    }
    if {$past <= $bound} {
        ::lutrim::fail "$label $figure: the slower run at $past lies not past the bound $bound"
    }
    set ok [expr {$wrong == 0 && $wrong_past > 0}]
    return [list $ok [format "%-16s %-13s %10.4g  works with %g wrong, %g with %g wrong  %s" \
        $label $figure $bound $wrong $past $wrong_past [expr {$ok ? "ok" : "OFF"}]]]
}

proc ::lutrim::hand::at_point {bench log} {
    variable corner
    variable temp
    variable vdd
    variable leaky
    variable typical_cmos
    set point [list $corner $vdd $temp]
    if {$bench in {tspc_fmin tspc_slew}} {
        set point $leaky
    } elseif {$bench in {tspc_counter tspc_toggle toggle_scan_tspc}} {
        set point $typical_cmos
    }
    lassign $point corner_needed vdd_needed temp_needed
    lassign [dict get $log where] c v t
    if {$c ne $corner_needed || $v != $vdd_needed || $t != $temp_needed} {
        ::lutrim::fail "[::lutrim::relative [dict get $log path]]: run at $c, $v V, $t C; the checks hold at $corner_needed, $vdd_needed V, $temp_needed C"
    }
}

# which log each bench's checks need beside its own
proc ::lutrim::hand::needs {bench} {
    if {[regexp {^(cml_buf_[lmh])$} $bench]} {
        return {}
    }
    if {[regexp {^(cml_(?:buf|and2|latch|div2)_[lmh])_timing$} $bench -> cell]} {
        return $cell
    }
    if {[regexp {^cml_(?:and2|latch|div2)_[lmh]$|^cml_(?:and2|div2)_[lmh]_fmax$} $bench]} {
        return {}
    }
    switch -- $bench {
        ring_m - fmax_scan_m {return cml_buf_m_timing}
        ring_and2_m {return cml_and2_m_timing}
        fmax_scan_and2_m {return cml_and2_m_fmax}
        toggle_scan_div2_m {return cml_div2_m_fmax}
        ring_latch_m {return cml_div2_m_timing}
        ripple {return {cml_buf_m cml_div2_m}}
        soa - tspc_fmin - tspc_toggle - tspc_slew {return {}}
        toggle_scan_tspc {return tspc_toggle}
        tspc_counter {return counter_sta}
    }
    ::lutrim::fail "no checks for bench $bench"
}

# comparisons for logs keyed by bench name
proc ::lutrim::hand::check {logs} {
    variable vbe
    variable vdd
    variable follower_pulldown
    set results {}
    # the flow's timing report is no ngspice log
    set sta ""
    if {[dict exists $logs counter_sta]} {
        set sta [sta_fmax [dict get $logs counter_sta]]
        set logs [dict remove $logs counter_sta]
    }
    dict for {bench path} $logs {
        set log [read_log $path]
        at_point $bench $log
        dict set read $bench $log
    }
    foreach bench [dict keys $read] {
        foreach first [needs $bench] {
            if {$first eq "counter_sta" ? $sta eq "" : ![dict exists $read $first]} {
                ::lutrim::fail "$bench is checked against $first, whose log is not given"
            }
        }
    }

    foreach bench [lsort [dict keys $read]] {
        set log [dict get $read $bench]
        if {[regexp {^cml_(buf|and2|latch)_[lmh]$} $bench -> family]} {
            # a latch's tree is cml_and2's, with the clock pair below and its follower in front
            if {$family eq "latch"} {
                set family and2
            }
            set schematic [::lutrim::path cells $bench.cdl]
            set sizes [expr {$family eq "buf" ? [cdl_sizes $schematic] : [and2_sizes $schematic]}]
            set r_load [resistor_ohm rppd {*}[dict get $sizes load]]
            set r_tail [resistor_ohm rppd {*}[dict get $sizes tail]]
            set tail [value $log tail_ma]
            if {$family eq "buf"} {
                # the on side's base sits at VCC, and the tail one VBE below it
                set drop $vbe
            } else {
                # The tail sits two VBE below VCC, the follower's and the lower pair's. Each is
                # taken at its own current: the follower's from its pull-down, the lower pair's
                # from the measured tail, whose error moves VBE by only kT/q times its logarithm.
                foreach segment [dict get $sizes rsil] {
                    set r_tail [expr {$r_tail + [resistor_ohm rsil {*}$segment]}]
                }
                set follower [expr {1000 * ($vdd - $vbe) / [resistor_ohm rppd {*}$follower_pulldown]}]
                set drop [expr {[vbe_at $follower] + [vbe_at [expr {abs($tail) / [dict get $sizes nx]}]]}]
            }
            set check [expr {1000 * ($vdd - $drop) / $r_tail}]
            lappend results [compare $bench tail_ma $tail $check]

            # that current over the narrower rppd, and over the rsil
            set width [expr {min([lindex [dict get $sizes load] 0], [lindex [dict get $sizes tail] 0])}]
            lappend results [compare $bench rppd_ma_per_um [value $log rppd_ma_per_um] [expr {$check / $width}]]
            if {$family eq "and2"} {
                set widths [lsort -unique -real [lmap segment [dict get $sizes rsil] {lindex $segment 0}]]
                if {[llength $widths] != 1} {
                    ::lutrim::fail "[::lutrim::relative $schematic]: the rsil segments differ in width"
                }
                lappend results [compare $bench rsil_ma_per_um [value $log rsil_ma_per_um] [expr {$check / $widths}]]
            }

            # swing = I x R, on each output and state
            foreach swing [values $log swing_mv] {
                lappend results [compare $bench swing_mv $swing [expr {$tail * $r_load}]]
            }
            # the conducting HBT, the lower one in cml_and2, carries the whole tail over its emitters
            foreach emitter [values $log emitter_ma] {
                lappend results [compare $bench emitter_ma $emitter [expr {$tail / [dict get $sizes nx]}]]
            }
        } elseif {[regexp {^cml_div2_[lmh]$} $bench]} {
            # Each tree hangs two VBE under VCC, its own clock follower's and its clock pair's. The
            # follower on the high side carries (VCC - VBE) over its pull-down, and the one on the
            # low side that less the driver's 285 mV. The cell draws both trees and both followers.
            set sizes [div2_sizes [::lutrim::path cells $bench.cdl]]
            set r_load [resistor_ohm rppd {*}[dict get $sizes load]]
            set r_tail [resistor_ohm rppd {*}[dict get $sizes tail]]
            foreach segment [dict get $sizes rsil] {
                set r_tail [expr {$r_tail + [resistor_ohm rsil {*}$segment]}]
            }
            set r_follower [resistor_ohm rppd {*}[dict get $sizes follower]]
            set high [expr {1000 * ($vdd - $vbe) / $r_follower}]
            set low [expr {1000 * ($vdd - 0.285 - $vbe) / $r_follower}]
            set high [expr {1000 * ($vdd - [vbe_at [expr {$high / [dict get $sizes follower_nx]}]]) / $r_follower}]
            set tail [value $log tail_ma]
            set tree [expr {(abs($tail) - $high - $low) / 2}]
            set drop [expr {[vbe_at [expr {$high / [dict get $sizes follower_nx]}]] + [vbe_at [expr {max($tree, 1e-6) / [dict get $sizes nx]}]]}]
            set check_tree [expr {1000 * ($vdd - $drop) / $r_tail}]
            lappend results [compare $bench tail_ma $tail [expr {2 * $check_tree + $high + $low}]]

            set width [expr {min([lindex [dict get $sizes load] 0], [lindex [dict get $sizes tail] 0])}]
            set widths [lsort -unique -real [lmap segment [dict get $sizes rsil] {lindex $segment 0}]]
            set rppd [values $log rppd_ma_per_um]
            if {[llength $rppd] != 2} {
                ::lutrim::fail "$bench prints [llength $rppd] values of rppd_ma_per_um, 2 expected (tree, follower)"
            }
            lappend results [compare $bench rppd_ma_per_um [lindex $rppd 0] [expr {$check_tree / $width}]]
            lappend results [compare $bench rppd_ma_per_um [lindex $rppd 1] [expr {$high / [lindex [dict get $sizes follower] 0]}]]
            lappend results [compare $bench rsil_ma_per_um [value $log rsil_ma_per_um] [expr {$check_tree / $widths}]]
            foreach swing [values $log swing_mv] {
                lappend results [compare $bench swing_mv $swing [expr {$check_tree * $r_load}]]
            }
            # printed in threes: the slave's and the master's clock pair, then the follower
            set emitters [values $log emitter_ma]
            if {[llength $emitters] % 3 != 0 || [llength $emitters] == 0} {
                ::lutrim::fail "$bench prints [llength $emitters] values of emitter_ma, a multiple of 3 expected"
            }
            foreach {slave master follower} $emitters {
                lappend results [compare $bench emitter_ma $slave [expr {$check_tree / [dict get $sizes nx]}] tail_ma]
                lappend results [compare $bench emitter_ma $master [expr {$check_tree / [dict get $sizes nx]}] tail_ma]
                lappend results [compare $bench emitter_ma $follower [expr {$high / [dict get $sizes follower_nx]}] tail_ma]
            }
        } elseif {[regexp {^(cml_(buf|and2|latch|div2)_[lmh])_timing$} $bench -> cell family]} {
            set static [dict get $read $cell]
            if {$family eq "buf"} {
                # the transient levels against the operating points, output by output
                set dc [values $static swing_mv]
                set tran [values $log swing_tran_mv]
                if {[llength $dc] != [llength $tran]} {
                    ::lutrim::fail "$bench prints [llength $tran] transient swings and $cell [llength $dc] static ones"
                }
                foreach swing $tran level $dc {
                    lappend results [compare $bench swing_tran_mv $swing $level]
                }
                set delays {delay_ps delay delay_fo3_ps delay_fo3}
            } elseif {$family eq "and2"} {
                set delays {delay_upper_ps upper delay_lower_ps lower delay_fo3_upper_ps fo3_upper
                    delay_fo3_lower_ps fo3_lower}
            } else {
                set delays {delay_ps delay delay_fo3_ps delay_fo3}
            }
            # power drawn from VCC alone: the tail current at VCC
            lappend results [compare $bench power_mw [value $log power_mw] [expr {$vdd * [value $static tail_ma]}]]
            # delays are the slower edge
            foreach {name prefix} $delays {
                set rise [value $log ${prefix}_rise_ps]
                set fall [value $log ${prefix}_fall_ps]
                lappend results [compare $bench $name [value $log $name] [expr {max($rise, $fall)}] slower_edge]
            }
        }
    }

    if {[dict exists $read ring_m]} {
        set timing [dict get $read cml_buf_m_timing]
        set ring [dict get $read ring_m]
        lappend results [compare cml_buf_m delay_ps [value $timing delay_ps] [value $ring ring_stage_ps]]
        lappend results [compare cml_buf_m delay_fo3_ps [value $timing delay_fo3_ps] [value $ring ring_fo3_stage_ps]]
    }
    if {[dict exists $read fmax_scan_m]} {
        set fmax [value [dict get $read cml_buf_m_timing] fmax_ghz]
        set scan [value [dict get $read fmax_scan_m] fmax_scan_ghz]
        lappend results [compare cml_buf_m fmax_ghz $fmax $scan]
    }
    if {[dict exists $read ring_and2_m]} {
        # a stage of the lower ring is the follower and the lower input together
        set timing [dict get $read cml_and2_m_timing]
        set ring [dict get $read ring_and2_m]
        lappend results [compare cml_and2_m delay_upper_ps [value $timing delay_upper_ps] [value $ring ring_upper_stage_ps]]
        lappend results [compare cml_and2_m delay_lower_ps \
            [expr {[value $timing delay_lower_ps] + [value $timing follower_ps]}] [value $ring ring_lower_stage_ps]]
    }
    if {[dict exists $read fmax_scan_and2_m]} {
        set fmax [value [dict get $read cml_and2_m_fmax] fmax_ghz]
        set scan [value [dict get $read fmax_scan_and2_m] fmax_scan_ghz]
        lappend results [compare cml_and2_m fmax_ghz $fmax $scan]
    }
    if {[dict exists $read cml_div2_m_timing] && [dict exists $read cml_latch_m_timing]
            && [dict exists $read cml_and2_m_timing]} {
        # The divider's clock-to-Q is its slave latch's after its own clock follower, whose delay
        # the cml_and2 bench's follower of the same current gives. The divider's slave also drives
        # the master, the load's follower and a longer track, which a lone latch does not, so the
        # gap passes 25 % and stands on signoff/pending.
        set divider [value [dict get $read cml_div2_m_timing] delay_ps]
        set latch [value [dict get $read cml_latch_m_timing] delay_ps]
        set follower [value [dict get $read cml_and2_m_timing] follower_ps]
        lappend results [compare cml_div2_m delay_ps $divider [expr {$latch + $follower}]]
    }
    if {[dict exists $read toggle_scan_div2_m]} {
        set toggle [value [dict get $read cml_div2_m_fmax] toggle_ghz]
        set scan [value [dict get $read toggle_scan_div2_m] toggle_scan_ghz]
        lappend results [compare cml_div2_m toggle_ghz $toggle $scan]
    }
    if {[dict exists $read ring_latch_m]} {
        set free [value [dict get $read cml_div2_m_timing] self_ghz]
        set ring [value [dict get $read ring_latch_m] ring_self_ghz]
        lappend results [compare cml_div2_m self_ghz $free $ring]
    }
    if {[dict exists $read ripple]} {
        # the mean current of the chain against the static tails of its cells, and the ripple of
        # the abutted chain against that of the same cells extracted apart
        set log [dict get $read ripple]
        set tails [expr {abs([value [dict get $read cml_buf_m] tail_ma])
            + 2 * abs([value [dict get $read cml_div2_m] tail_ma])}]
        lappend results [compare ripple icc_ma [value $log icc_ma] $tails]
        lappend results [compare ripple icc_pp_pct [value $log icc_pp_pct] [value $log icc_parts_pp_pct]]
    }
    if {[dict exists $read soa]} {
        # Printed in order: Q1 and Q2 of each cml_buf, Q1 to Q5 of each cml_and2, Q1 to Q6 of each
        # cml_latch, and for each cml_div2 its two clock followers and Q1 to Q6 of its master and
        # slave. The off side of an upper pair (a data or hold pair) has its collector at VCC and its
        # emitter one VBE below the on side's base, and a follower whose base is low sees VBE and the
        # 285 mV swing. The lower pairs and the cascode see nodes that only leakage holds while they
        # are idle, which no hand figure gives, so they are not compared.
        set vces [values [dict get $read soa] vce_max_v]
        if {[llength $vces] != 81} {
            ::lutrim::fail "soa printed [llength $vces] values of vce_max_v, 81 expected (6 of cml_buf, 15 of cml_and2, 18 of cml_latch, 42 of cml_div2)"
        }
        foreach vce [lrange $vces 0 5] {
            lappend results [compare soa vce_max_v $vce $vbe]
        }
        foreach start {6 11 16} {
            foreach vce [lrange $vces $start [expr {$start + 1}]] {
                lappend results [compare soa vce_max_v $vce $vbe]
            }
        }
        foreach start {21 27 33} {
            foreach vce [lrange $vces $start [expr {$start + 3}]] {
                lappend results [compare soa vce_max_v $vce $vbe]
            }
        }
        foreach start {39 53 67} {
            foreach vce [lrange $vces $start [expr {$start + 1}]] {
                lappend results [compare soa vce_max_v $vce [expr {$vbe + 0.285}]]
            }
            foreach half {2 8} {
                set first [expr {$start + $half}]
                foreach vce [lrange $vces $first [expr {$first + 3}]] {
                    lappend results [compare soa vce_max_v $vce $vbe]
                }
            }
        }
    }
    if {[dict exists $read tspc_fmin]} {
        # the bisection's fmin against 1 / (2 t_hold), t_hold being the shortest hold with the
        # clock stopped. The two differ only in the phase before the failing one, by 2 to 4 %,
        # and 20 % still catches a factor of 2 either way.
        set log [dict get $read tspc_fmin]
        lappend results [compare tspc_dff_1 fmin_mhz [value $log fmin_mhz] [value $log fmin_hold_mhz]]
    }
    if {[dict exists $read tspc_slew]} {
        # CLK's max_transition, which lutrim char sets at ff, 1.32 V, 125 C, against the slew
        # bench there: the cell must divide at it and not at the next slew of the grid, about
        # twice as slow, so a bound off by a factor of 2 either way is off
        set log [dict get $read tspc_slew]
        lappend results [bracket tspc_div2_1 max_transition_ns [value $log clk_slew_ns] [value $log wrong] \
            [value $log past_slew_ns] [value $log wrong_past]]
    }
    if {[dict exists $read toggle_scan_tspc]} {
        set toggle [value [dict get $read tspc_toggle] toggle_ghz]
        set scan [value [dict get $read toggle_scan_tspc] toggle_scan_ghz]
        lappend results [compare tspc_div2_1 toggle_ghz $toggle $scan]
    }
    if {[dict exists $read tspc_counter]} {
        # the highest clock of the step search against the routed block's static timing with
        # its SDF derated by arc class (lutrim counter sdf); 15 % catches a factor of 2, such
        # as the prescaler's input frequency taken for the counter's clock
        set log [dict get $read tspc_counter]
        lappend results [compare tspc_counter clock_max_mhz [value $log clock_max_mhz] $sta]
    }
    return $results
}

# fmax of the one clock in an OpenSTA report_clock_min_period
proc ::lutrim::hand::sta_fmax {path} {
    variable number
    set text [::lutrim::read_file "timing report" $path]
    set found [regexp -all -inline -line "^\\s*\\S+\\s+period_min\\s*=\\s*$number\\s+fmax\\s*=\\s*($number)\\s*\$" $text]
    if {[llength $found] != 2} {
        ::lutrim::fail "[::lutrim::relative $path]: [expr {[llength $found] / 2}] lines 'CLOCK period_min = X fmax = Y', one expected"
    }
    return [expr {double([lindex $found 1])}]
}

proc ::lutrim::command::hand {args} {
    if {[llength $args] == 0} {
        ::lutrim::fail "hand needs BENCH=LOG pairs"
    }
    set logs [dict create]
    foreach word $args {
        if {![regexp {^([a-z][a-z0-9_]*)=(.+)$} $word -> bench path]} {
            ::lutrim::fail "hand takes BENCH=LOG, not '$word'"
        }
        if {[dict exists $logs $bench]} {
            ::lutrim::fail "bench $bench given twice"
        }
        dict set logs $bench $path
    }
    set results [::lutrim::hand::check $logs]
    set pending [::lutrim::hand::open_items [::lutrim::read_file "pending list" [::lutrim::path signoff pending]]]
    lassign [::lutrim::hand::verdict $results $pending] off open lines
    foreach line $lines {
        puts $line
    }
    puts "lutrim hand: [llength $results] comparisons, $off off[expr {$open ? ", $open more off and listed in signoff/pending" : ""}]"
    if {$off > 0} {
        ::lutrim::fail "$off of [llength $results] figures lie off their checks"
    }
}

# rows of signoff/pending that name a comparison as lutrim:hand:LABEL:FIGURE
proc ::lutrim::hand::open_items {text} {
    set items {}
    foreach line [split $text \n] {
        if {[regexp {^lutrim:hand:(\S+):(\S+)\s} $line -> label figure]} {
            lappend items "$label $figure"
        }
    }
    return $items
}

# An off comparison that signoff/pending lists is open and fails nothing, and a listed one
# that holds fails like an off one
proc ::lutrim::hand::verdict {results pending} {
    set off 0
    set open 0
    set lines {}
    foreach result $results {
        lassign $result ok line
        set key [lrange $line 0 1]
        if {$key in $pending} {
            if {$ok} {
                incr off
                append line "  but signoff/pending still lists it"
            } else {
                incr open
                append line "  (open, listed)"
            }
        } elseif {!$ok} {
            incr off
        }
        lappend lines $line
    }
    return [list $off $open $lines]
}
