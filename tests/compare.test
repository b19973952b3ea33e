package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

set cases [file join $::sandbox::root tests cases]
set fmin_good [file join $::sandbox::root tests fixtures hand tspc_fmin.log]
set scratch [file join $::sandbox::root build tests compare.[pid]]
set count 0

proc fails {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [list 1 $message]
    }
    return [list 0 {}]
}

# results and run records of both cells at tt and ss, the LEF of tspc_dff_1 and a kit with the kit's LEF
proc tree {{root ""}} {
    if {$root eq ""} {
        set root [file join $::scratch tree.[incr ::count]]
    }
    file mkdir [file join $root build]
    file copy [file join $::cases compare] [file join $root build char]
    sandbox::write [file join $root build lef tspc_dff_1.lef] "MACRO tspc_dff_1\n  SIZE 7.20 BY 3.78 ;\nEND tspc_dff_1\n"
    set kit [file join $root pdk ihp-sg13g2]
    file mkdir [file join $kit libs.ref sg13g2_stdcell lef]
    file copy [file join $::cases char kit.lef] [file join $kit libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

    # tspc_toggle logs of both dividers; the kit divider at ss does not divide at the search's low end
    sandbox::write [file join $root build lef tspc_div2_1.lef] "MACRO tspc_div2_1\n  SIZE 6.24 BY 3.78 ;\nEND tspc_div2_1\n"
    set toggle [file join $root build signoff tspc spec tspc_toggle]
    set kit [file join $root build kit divider]
    foreach {corner vdd temp own_ghz own_fj kit_text} {
        tt 1.2 25 5.5 20.0 "toggle_ghz = 3.25\nenergy_fj = 60.0\n"
        ss 1.08 125 3.5 16.0 "tspc_toggle: it does not divide by two at the low end of the toggle search, 2 GHz\nenergy_fj = 48.0\n"
    } {
        set title "Circuit: * run at $corner, $vdd v, $temp c"
        sandbox::write [file join $toggle $corner run.log] "$title\nwrong_mhz_5000 = 0\ntoggle_ghz = $own_ghz\nenergy_fj = $own_fj\n"
        sandbox::write [file join $kit $corner run.log] "$title: kit_divider (sg13g2_dfrbp_1) in place of tspc_div2_1\n$kit_text"
        sandbox::write [file join $kit $corner kit_divider.run] \
            "command {bin/lutrim kitdivider build/signoff/tspc/spec/tspc_toggle} date {of the kit case} commit {of the kit case} deck build/signoff/tspc/spec/tspc_toggle\n"
    }
    return $root
}

# the report and its table from a tree, with the library's root and PDK_ROOT pointed at it
proc table {root {fmin ""}} {
    if {$fmin eq ""} {
        set fmin $::fmin_good
    }
    set saved_root $::lutrim::root
    set saved_pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::lutrim::root $root
    set ::env(PDK_ROOT) [file join $root pdk]
    try {
        return [::lutrim::compare::write {tspc_dff_1 sg13g2_dfrbp_1} $fmin]
    } finally {
        set ::lutrim::root $saved_root
        set ::env(PDK_ROOT) $saved_pdk
    }
}

# the table's rows as words
proc rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^(tspc_dff_1|sg13g2_dfrbp_1) } $line]} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    return $rows
}

proc log {name text} {
    set path [file join $::scratch $name.log]
    sandbox::write $path $text
    return $path
}

# the table

# The pulse widths are the larger of the two D values: tspc_dff_1's high pulse is larger
# for a rising D and its low pulse for a falling D, the kit cell's the other way round.
test compare-rows {each cell at tt and ss, with the larger edge and pulse, the least and greatest leakage and the lowest clock} -body {
    join [rows [table [tree]]] \n
} -result [join {
    {tspc_dff_1 tt 27.22 207 300 20 90 80 65 30.0 16.0 0.50 9.00 1.76 MHz}
    {sg13g2_dfrbp_1 tt 52.62 131 240 40 15 110 130 69.0 24.0 1.50 20.00 static}
    {tspc_dff_1 ss 27.22 407 500 20 90 130 115 30.0 16.0 0.50 9.00 1.76 MHz}
    {sg13g2_dfrbp_1 ss 52.62 261 480 40 15 170 220 69.0 24.0 1.50 20.00 static}
} \n]

test compare-header {the header is the datasheet's with the lowest clock at 125 C} -body {
    set lines [split [table [tree]] \n]
    set index [lsearch -regexp $lines {^cell }]
    lindex $lines $index
} -result {cell           corner area um2 FO1 ps 23.4 fF ps setup ps hold ps pulse high ps pulse low ps toggle fJ idle fJ leak min nW leak max nW fmin 125 C}

test compare-names-run {the text names the run, the fmin log and the static cell} -body {
    set text [string map {\n " "} [table [tree]]]
    list [string match {From ``bin/lutrim char tspc_dff_1 sg13g2_dfrbp_1`` on of the test case at commit of the test case (tspc_dff_1 at tt, sg13g2_dfrbp_1 at tt, tspc_dff_1 at ss, sg13g2_dfrbp_1 at ss); from ``bin/lutrim kitdivider build/signoff/tspc/spec/tspc_toggle`` on of the kit case at commit of the kit case (kit_divider at tt, kit_divider at ss).*} $text] \
        [string match {*fmin_mhz of ``*/tspc_fmin.log`` (run at ff, 1.32 V, 125 C, written *} $text] \
        [string match {*``sg13g2_dfrbp_1`` is static and holds data with the clock stopped.*} $text]
} -result {1 1 1}

test compare-two-runs {results of two runs name both} -body {
    set root [tree]
    foreach corner {tt ss} {
        sandbox::write [file join $root build char $corner sg13g2_dfrbp_1.run] "command {bin/lutrim char sg13g2_dfrbp_1} date {of the second case} commit {of the second case}\n"
    }
    set text [string map {\n " "} [table $root]]
    list [string match {*(tspc_dff_1 at tt, tspc_dff_1 at ss); from ``bin/lutrim char sg13g2_dfrbp_1``*(sg13g2_dfrbp_1 at tt, sg13g2_dfrbp_1 at ss); from ``bin/lutrim kitdivider *} $text]
} -result 1

test compare-kit-area {the kit cell's area is its own MACRO's size in the kit's LEF} -body {
    lindex [rows [table [tree]]] 1 2
} -result 52.62

# missing or garbled inputs

test compare-missing-results {a missing results file fails} -body {
    set root [tree]
    file delete [file join $root build char ss sg13g2_dfrbp_1.results]
    lindex [fails {table $root}] 1
} -match glob -result {no results of sg13g2_dfrbp_1 at ss *build/char/ss/sg13g2_dfrbp_1.results}

test compare-garbled-results {a results file that is no dict fails} -body {
    set root [tree]
    sandbox::write [file join $root build char tt tspc_dff_1.results] "\{delay 1 0 cell_rise\} 2e-10 \{delay 1 1 cell_rise\n"
    lindex [fails {table $root}] 1
} -match glob -result {*build/char/tt/tspc_dff_1.results is not a list of keys and values}

test compare-word-result {a result that is no number fails} -body {
    set root [tree]
    set path [file join $root build char tt tspc_dff_1.results]
    sandbox::write $path [string map {{{hold fall 0 0} 6e-11} {{hold fall 0 0} nan}} [sandbox::read $path]]
    lindex [fails {table $root}] 1
} -match glob -result {*build/char/tt/tspc_dff_1.results: hold fall 0 0 has no number: nan}

test compare-short-results {a results file without a leakage state fails and names the cell} -body {
    set root [tree]
    set path [file join $root build char ss tspc_dff_1.results]
    set results [string trim [sandbox::read $path]]
    dict unset results "leakage 1 0 1 power"
    sandbox::write $path $results\n
    lindex [fails {table $root}] 1
} -result {tspc_dff_1 at ss: characterisation printed no leakage 1 0 1 power}

test compare-missing-record {results without a run record fail} -body {
    set root [tree]
    file delete [file join $root build char tt sg13g2_dfrbp_1.run]
    lindex [fails {table $root}] 1
} -match glob -result {no run record of sg13g2_dfrbp_1 at tt *}

test compare-record-no-commit {a run record without a commit fails} -body {
    set root [tree]
    sandbox::write [file join $root build char ss tspc_dff_1.run] "command {bin/lutrim char tspc_dff_1} date {of the test case}\n"
    lindex [fails {table $root}] 1
} -match glob -result {*build/char/ss/tspc_dff_1.run names no commit}

test compare-no-kit-lef {a kit without the LEF fails} -body {
    set root [tree]
    file delete -force [file join $root pdk ihp-sg13g2 libs.ref]
    lindex [fails {table $root}] 1
} -match glob -result {sg13g2_dfrbp_1 at tt: no LEF */libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef}

# the lowest clock frequency

test compare-missing-fmin {a missing fmin log fails} -body {
    lindex [fails {table [tree] [file join $scratch none.log]}] 1
} -match glob -result {no run log *none.log}

test compare-no-fmin-line {a log without fmin_mhz fails} -body {
    set path [log no_line "Circuit: * run at ff, 1.32 v, 125 c\nfmin_hold_mhz = 1.73429\n"]
    lindex [fails {table [tree] $path}] 1
} -match glob -result {*no_line.log: no figure fmin_mhz}

test compare-garbled-fmin {an fmin_mhz without a number fails} -body {
    lindex [fails {table [tree] [file join $cases hand tspc_fmin_garbled.log]}] 1
} -match glob -result {*tspc_fmin_garbled.log:2: fmin_mhz has no number: 1.76l84}

test compare-fmin-twice {an fmin_mhz printed twice fails} -body {
    set path [log twice "Circuit: * run at ff, 1.32 v, 125 c\nfmin_mhz = 1.7\nfmin_mhz = 1.8\n"]
    lindex [fails {table [tree] $path}] 1
} -match glob -result {*twice.log: fmin_mhz printed 2 times, once expected}

test compare-fmin-zero {an fmin_mhz of zero fails, and a small positive one is printed} -body {
    set zero [log zero "Circuit: * run at ff, 1.32 v, 125 c\nfmin_mhz = 0\n"]
    set small [log small "Circuit: * run at ff, 1.32 v, 125 c\nfmin_mhz = 1e-6\n"]
    list [lindex [fails {table [tree] $zero}] 1] [lrange [lindex [rows [table [tree] $small]] 0] end-1 end]
} -match glob -result {{*zero.log: fmin_mhz is 0.0, not a frequency} {1e-06 MHz}}

test compare-fmin-at-25 {a log of a run at 25 C fails} -body {
    lindex [fails {table [tree] [file join $cases hand tspc_fmin_tt.log]}] 1
} -match glob -result {*tspc_fmin_tt.log: run at tt, 1.2 V, 25 C; the lowest clock frequency is compared at 125 C}

test compare-fmin-no-title {a log without the run's title line fails} -body {
    set path [log no_title "fmin_mhz = 1.7\n"]
    lindex [fails {table [tree] $path}] 1
} -match glob -result {*no_title.log: no line 'Circuit: * run at CORNER, VDD v, TEMP c'}

# the command

test compare-unknown-cell {a cell of no known storage kind fails} -body {
    lindex [fails {::lutrim::compare::report {tspc_dff_1 sg13g2_dfrbp_2} $fmin_good}] 1
} -match glob -result {no storage kind for sg13g2_dfrbp_2 *}

test compare-same-cell {a cell against itself fails} -body {
    lindex [fails {::lutrim::compare::report {tspc_dff_1 tspc_dff_1} $fmin_good}] 1
} -result {compare needs two different cells}

test compare-command {the command writes build/char/compare.rst and fails on a missing log} -setup {
    set copy [sandbox::make compare]
    tree $copy
} -body {
    set pdk [list PDK_ROOT [file join $copy pdk]]
    set written [sandbox::run $copy -env $pdk compare tspc_dff_1 sg13g2_dfrbp_1 $fmin_good]
    set text [sandbox::read [file join $copy build char compare.rst]]
    set missing [sandbox::run $copy -env $pdk compare tspc_dff_1 sg13g2_dfrbp_1]
    set extra [sandbox::run $copy -env $pdk compare tspc_dff_1 sg13g2_dfrbp_1 $fmin_good build/signoff/tspc/spec/tspc_toggle more]
    list [dict get $written status] [llength [rows $text]] [sandbox::error_line $missing] [sandbox::error_line $extra]
} -cleanup {
    sandbox::remove $copy
} -match glob -result {0 4 {lutrim: no run log build/signoff/tspc/spec/tspc_fmin/fh/run.log} {lutrim: compare needs two cells and may take the tspc_fmin run log and the folder of tspc_toggle runs}}


# the report

test compare-report-rows {the report holds every figure of both cells at tt and ss and one fmin row} -body {
    set root [tree]
    table $root
    set report [::lutrim::compare::read_report [file join $root build char compare.csv]]
    set rows [dict get $report rows]
    list [dict keys $rows] [dict keys [dict get $rows tspc_dff_1]] [dict keys [dict get $rows sg13g2_dfrbp_1]] \
        [dict size [dict get $rows tspc_dff_1 tt]] [dict get $rows tspc_dff_1 {ff 1.32 V 125 C}] \
        [dict get $rows tspc_dff_1 ss {setup rise 0 0}] [llength [dict get $report runs]]
} -result {{tspc_dff_1 sg13g2_dfrbp_1 tspc_div2_1 kit_divider} {tt ss {ff 1.32 V 125 C}} {tt ss} 28 {fmin_mhz 1.76384} -1e-11 2}

test compare-report-generated {the report says what generated it and names its run and fmin log} -body {
    set root [tree]
    table $root
    set lines [split [sandbox::read [file join $root build char compare.csv]] \n]
    list [string match "# generated by bin/lutrim compare tspc_dff_1 sg13g2_dfrbp_1 */tspc_fmin.log" [lindex $lines 0]] \
        [string match "# make kit writes it again *" [lindex $lines 1]] \
        [string match "# run: ``bin/lutrim char tspc_dff_1 sg13g2_dfrbp_1`` on of the test case at commit of the test case (*)" [lindex $lines 2]] \
        [string match "# run: ``bin/lutrim kitdivider build/signoff/tspc/spec/tspc_toggle`` on of the kit case at commit of the kit case (kit_divider at tt, kit_divider at ss)" [lindex $lines 3]] \
        [string match "# fmin: fmin_mhz of ``*tspc_fmin.log`` (run at ff, 1.32 V, 125 C, written *)" [lindex $lines 4]] \
        [string match "# toggle: toggle_ghz and energy_fj of tspc_div2_1 from ``build/signoff/tspc/spec/tspc_toggle/tt/run.log`` (written *), ``build/signoff/tspc/spec/tspc_toggle/ss/run.log`` (written *)" [lindex $lines 5]]
} -result {1 1 1 1 1 1}

# the check of a committed report against this run

# the report of a tree with the rows of FIGURE set to VALUE, one report for each value;
# CELL,CORNER,FIGURE with an empty value drops the row
set edits 0
proc report_with {root args} {
    set path [file join $root build char compare.csv]
    set text [sandbox::read $path]
    foreach {key value} $args {
        set pattern "(?n)^[string map {. \\. ( \\( ) \\)} $key],\[^\n\]*\n"
        set line [expr {$value eq "" ? "" : "$key,$value\n"}]
        if {![regsub $pattern $text $line text]} {
            error "no row $key"
        }
    }
    set out [file join $root build char edited.[incr ::edits].csv]
    sandbox::write $out $text
    return $out
}

# misses of a check, or the error
proc check {root report {fmin ""}} {
    if {$fmin eq ""} {
        set fmin $::fmin_good
    }
    set saved_root $::lutrim::root
    set ::lutrim::root $root
    try {
        if {[catch {::lutrim::compare::check $report $fmin} result]} {
            return [list error $result]
        }
        return [llength [lindex $result 1]]
    } finally {
        set ::lutrim::root $saved_root
    }
}

# misses of one changed figure, for each value in turn
proc misses {key values} {
    set root [tree]
    table $root
    lmap value $values {check $root [report_with $root $key $value]}
}

test kitcheck-same {the report of this run agrees in all its 62 figures} -body {
    set root [tree]
    table $root
    set ::lutrim::root $root
    try {
        lindex [::lutrim::compare::check [file join $root build char compare.csv] $fmin_good] 0
    } finally {
        set ::lutrim::root $::sandbox::root
    }
} -result 62

test kitcheck-share {a leakage 0.99 % off either way passes and 1.01 % off fails} -body {
    misses {tspc_dff_1,tt,leakage 0 0 0 power} {9.0891e-09 9.0909e-09 8.9109e-09 8.9091e-09}
} -result {0 1 0 1}

test kitcheck-share-time {a delay of 300 ps passes within 1 %, which is wider than 0.5 ps} -body {
    misses {tspc_dff_1,tt,delay 1 1 cell_rise} {3.0297e-10 3.0303e-10 2.9703e-10 2.9697e-10}
} -result {0 1 0 1}

test kitcheck-floor {a setup of -10 ps passes within 0.5 ps, which is wider than 1 %} -body {
    misses {tspc_dff_1,ss,setup rise 0 0} {-1.049e-11 -1.051e-11 -9.51e-12 -9.49e-12}
} -result {0 1 0 1}

test kitcheck-floor-hold {a hold of 60 ps passes within 0.6 ps and fails at 0.61 ps} -body {
    misses {tspc_dff_1,tt,hold fall 0 0} {6.059e-11 6.061e-11 5.941e-11 5.939e-11}
} -result {0 1 0 1}

test kitcheck-floor-times-only {an energy 1.5 % off fails, though its difference is far below 0.5 ps} -body {
    misses {tspc_dff_1,tt,delay 1 0 rise_power} {2.03e-14 1.97e-14 2.019e-14 1.981e-14}
} -result {1 1 0 0}

test kitcheck-capacitance {a capacitance 0.99 % off passes and 1.01 % off fails} -body {
    misses {tspc_dff_1,ss,pin data fall_capacitance} {3.0297e-15 3.0303e-15 2.9703e-15 2.9697e-15}
} -result {0 1 0 1}

test kitcheck-fmin {fmin 0.99 % off passes and 1.01 % off fails} -body {
    misses {tspc_dff_1,ff 1.32 V 125 C,fmin_mhz} {1.781302 1.781655 1.746378 1.746025}
} -result {0 1 0 1}

# Rows exactly at the tolerance agree and rows just past it do not, so that the comparison must
# be "at most" and the tolerance its own value. The run's figure is set in the tree's results,
# and each pair is one whose difference is, as a double, exactly the tolerance: 1 % of 8.9 nW,
# 1 % of 91 ps (wider than 0.5 ps) and 0.5 ps at a hold of 0.1 ps (wider than 1 %). Just past
# is the next double beyond the committed value, so that any larger tolerance lets it agree.

# misses of one figure of tspc_dff_1 measured at MEASURED in the run, for each committed value
proc misses_at {corner figure measured values} {
    set root [tree]
    set path [file join $root build char $corner tspc_dff_1.results]
    set results [string trim [sandbox::read $path]]
    dict set results $figure $measured
    sandbox::write $path $results\n
    table $root
    lmap value $values {check $root [report_with $root "tspc_dff_1,$corner,$figure" $value]}
}

# the double next to VALUE, up (toward +inf) or down
proc next_double {value way} {
    binary scan [binary format Q $value] W bits
    set away [expr {($value < 0) == ($way eq "down")}]
    binary scan [binary format W [expr {$away ? $bits + 1 : $bits - 1}]] Q next
    return $next
}

# misses at MEASURED of HIGH and LOW, which lie exactly TOLERANCE from it, and of the doubles just beyond them
proc misses_around {corner figure measured high low tolerance} {
    set exact [expr {abs($high - $measured) == $tolerance && abs($low - $measured) == $tolerance}]
    list $exact [misses_at $corner $figure $measured [list $high $low [next_double $high up] [next_double $low down]]]
}

test kitcheck-share-exact {a leakage exactly 1 % off either way agrees, and one just past 1 % does not} -body {
    misses_around tt {leakage 0 0 0 power} 8.9e-09 8.989e-09 8.811e-09 [expr {0.01 * 8.9e-09}]
} -result {1 {0 0 1 1}}

test kitcheck-share-exact-time {a hold of 91 ps exactly 1 % off either way agrees, and one just past 1 % does not} -body {
    misses_around tt {hold rise 0 0} 9.1e-11 9.191e-11 9.009e-11 [expr {0.01 * 9.1e-11}]
} -result {1 {0 0 1 1}}

test kitcheck-floor-exact {a hold of 0.1 ps exactly 0.5 ps off either way agrees, and one just past 0.5 ps does not} -body {
    misses_around ss {hold fall 0 0} 1e-13 6e-13 -4e-13 0.5e-12
} -result {1 {0 0 1 1}}

test kitcheck-next-double {the next double up and down of positive and negative values, and nothing between} -body {
    lmap {value way} {1.0 up 1.0 down -1.0 up -1.0 down 6e-13 up -4e-13 down} {
        set next [next_double $value $way]
        list [expr {$way eq "up" ? $next > $value : $next < $value}] [expr {($value + $next) / 2.0 in [list $value $next]}]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test kitcheck-kit-rows {the kit cell's rows are not checked against this run} -body {
    misses {sg13g2_dfrbp_1,tt,setup rise 0 0} {5e-11}
} -result 0

test kitcheck-missing-row {a report without one row of tspc_dff_1 fails} -body {
    misses {tspc_dff_1,ss,hold fall 0 0} {{}}
} -match glob -result {{error {*.csv has no row tspc_dff_1,ss,hold fall 0 0}}}

test kitcheck-missing-fmin {a report without the fmin row fails} -body {
    misses {tspc_dff_1,ff 1.32 V 125 C,fmin_mhz} {{}}
} -match glob -result {{error {*.csv has no row tspc_dff_1,ff 1.32 V 125 C,fmin_mhz}}}

test kitcheck-fmin-elsewhere {an fmin row at other conditions than this run's log fails} -body {
    set root [tree]
    table $root
    set path [report_with $root {tspc_dff_1,ff 1.32 V 125 C,fmin_mhz} {}]
    sandbox::write $path "[sandbox::read $path]tspc_dff_1,ff 1.2 V 125 C,fmin_mhz,1.76384\n"
    check $root $path
} -match glob -result {error {*.csv has no row tspc_dff_1,ff 1.32 V 125 C,fmin_mhz}}

test kitcheck-extra-row {a row of tspc_dff_1 that is no figure of the comparison fails} -body {
    set root [tree]
    table $root
    set path [file join $root build char compare.csv]
    sandbox::write $path "[sandbox::read $path]tspc_dff_1,tt,delay 2 0 cell_rise,2e-10\n"
    check $root $path
} -match glob -result {error {*compare.csv: tspc_dff_1 at tt, delay 2 0 cell_rise is no figure of the comparison}}

test kitcheck-other-corner {a row of tspc_dff_1 at a corner of no run fails} -body {
    set root [tree]
    table $root
    set path [file join $root build char compare.csv]
    sandbox::write $path "[sandbox::read $path]tspc_dff_1,ff,hold fall 0 0,6e-11\n"
    check $root $path
} -match glob -result {error {*compare.csv: tspc_dff_1 at ff is no corner of this run}}

test kitcheck-no-own-cell {a report without a row of a library cell fails} -body {
    set root [tree]
    table $root
    set path [file join $root build char compare.csv]
    set lines [lsearch -all -inline -not [split [sandbox::read $path] \n] tspc_dff_1,*]
    sandbox::write $path [join $lines \n]
    check $root $path
} -match glob -result {error {*compare.csv has no rows of tspc_dff_1}}

test kitcheck-missing-results {a run without the results of tspc_dff_1 at ss fails} -body {
    set root [tree]
    table $root
    file delete [file join $root build char ss tspc_dff_1.results]
    check $root [file join $root build char compare.csv]
} -match glob -result {error {no results of tspc_dff_1 at ss *build/char/ss/tspc_dff_1.results}}

test kitcheck-short-results {results without a figure of the report fail} -body {
    set root [tree]
    table $root
    set path [file join $root build char tt tspc_dff_1.results]
    set results [string trim [sandbox::read $path]]
    dict unset results "hold fall 0 0"
    sandbox::write $path $results\n
    check $root [file join $root build char compare.csv]
} -result {error {tspc_dff_1 at tt: characterisation printed no hold fall 0 0}}

test kitcheck-missing-log {a run without the tspc_fmin log fails} -body {
    set root [tree]
    table $root
    check $root [file join $root build char compare.csv] [file join $scratch none.log]
} -match glob -result {error {no run log *none.log}}

test kitcheck-missing-report {a missing report fails} -body {
    check [tree] [file join $scratch none.csv]
} -match glob -result {error {no comparison report *none.csv}}

# a garbled report: each case a line replaced (FROM TO) in the report of the test tree
foreach {name about from to result} {
    no-header {the header line replaced} cell,corner,figure,value cell,corner,value
        {*compare.csv:*: 'cell,corner,value' where the header 'cell,corner,figure,value' belongs}
    short-line {a row of three fields} {tspc_dff_1,tt,hold rise 0 0,9e-11} {tspc_dff_1,tt,9e-11}
        {*compare.csv:*: 3 fields, 4 expected: tspc_dff_1,tt,9e-11}
    long-line {a row of five fields} {tspc_dff_1,tt,hold rise 0 0,9e-11} {tspc_dff_1,tt,hold rise 0 0,9e-11,ps}
        {*compare.csv:*: 5 fields, 4 expected: *}
    word {a value that is no number} {tspc_dff_1,ss,hold rise 0 0,9e-11} {tspc_dff_1,ss,hold rise 0 0,9e-1l}
        {*compare.csv:*: hold rise 0 0 has no number: 9e-1l}
    empty-value {an empty value} {tspc_dff_1,ss,hold rise 0 0,9e-11} {tspc_dff_1,ss,hold rise 0 0,}
        {*compare.csv:*: hold rise 0 0 has no number: }
    empty-cell {an empty cell} {tspc_dff_1,ss,hold rise 0 0,9e-11} {,ss,hold rise 0 0,9e-11}
        {*compare.csv:*: an empty field: ,ss,hold rise 0 0,9e-11}
    twice {a row given twice} {tspc_dff_1,ss,hold rise 0 0,9e-11} "tspc_dff_1,ss,hold rise 0 0,9e-11\ntspc_dff_1,ss,hold rise 0 0,9e-11"
        {*compare.csv:*: tspc_dff_1 at ss, hold rise 0 0 given twice}
    no-run {no line naming the run} {# run: *} {# the run is not named}
        {*compare.csv names no run (no line '# run: ...')}
} {
    test kitcheck-garbled-$name "a report with $about fails" -body {
        set root [tree]
        table $root
        set path [file join $root build char compare.csv]
        set lines [lmap line [split [sandbox::read $path] \n] {
            expr {[string match $from $line] ? $to : $line}
        }]
        sandbox::write $path [join $lines \n]
        lindex [check $root $path] 1
    } -match glob -result $result
}

test kitcheck-empty-report {a report of comment lines only fails} -body {
    set path [file join $scratch empty.csv]
    sandbox::write $path "# generated by hand\n"
    lindex [check [tree] $path] 1
} -match glob -result {*empty.csv has no header 'cell,corner,figure,value'}

test kitcheck-header-only {a report of its header alone fails} -body {
    set path [file join $scratch header.csv]
    sandbox::write $path "# run: ``bin/lutrim char all``\ncell,corner,figure,value\n"
    lindex [check [tree] $path] 1
} -match glob -result {*header.csv holds no rows}

# the dividers

test compare-divider-rows {the report holds toggle, energy and area rows of both dividers, and a bound where the kit divider does not divide} -body {
    set root [tree]
    table $root
    set rows [dict get [::lutrim::compare::read_report [file join $root build char compare.csv]] rows]
    list [dict get $rows tspc_div2_1] [dict get $rows kit_divider]
} -result {{tt {toggle_ghz 5.5 energy_fj 20.0} ss {toggle_ghz 3.5 energy_fj 16.0} layout {area_um2 23.5872}} {tt {toggle_ghz 3.25 energy_fj 60.0} ss {toggle_below_ghz 2.0 energy_fj 48.0} layout {area_um2 52.6176}}}

test compare-divider-table {the divider table gives both cells, the bound and the logs of tspc_div2_1} -body {
    set text [table [tree]]
    set lines [lmap line [split $text \n] {
        if {![regexp {^(tspc_div2_1|kit_divider) } $line]} continue
        regexp -all -inline {\S+} $line
    }]
    list [join $lines \n] [string match "*toggle_ghz and energy_fj of tspc_div2_1 from ``build/signoff/tspc/spec/tspc_toggle/tt/run.log`` (written *A toggle frequency after < is the low end*" [string map {\n " "} $text]]
} -result [list [join {{tspc_div2_1 23.59 5.50 3.50 20.0 16.0} {kit_divider 52.62 3.25 <2.00 60.0 48.0}} \n] 1]

test compare-divider-no-toggle {a tspc_div2_1 log without toggle_ghz fails, though it names the low end} -body {
    set root [tree]
    sandbox::write [file join $root build signoff tspc spec tspc_toggle ss run.log] \
        "Circuit: * run at ss, 1.08 v, 125 c\ntspc_toggle: it does not divide by two at the low end of the toggle search, 2 GHz\nenergy_fj = 16.0\n"
    lindex [fails {table $root}] 1
} -match glob -result {*tspc_toggle/ss/run.log: no figure toggle_ghz}

test compare-divider-other-deck {kit runs on the decks of another signoff run fail} -body {
    set root [tree]
    set other [file join $root build signoff tspc.sim.tspc_toggle spec tspc_toggle]
    file mkdir [file dirname $other]
    file copy [file join $root build signoff tspc spec tspc_toggle] $other
    set saved [list $::lutrim::root $::env(PDK_ROOT)]
    set ::lutrim::root $root
    set ::env(PDK_ROOT) [file join $root pdk]
    try {
        lindex [fails {::lutrim::compare::write {tspc_dff_1 sg13g2_dfrbp_1} $fmin_good $other}] 1
    } finally {
        lassign $saved ::lutrim::root ::env(PDK_ROOT)
    }
} -result {kit_divider at tt was not run on the decks of build/signoff/tspc.sim.tspc_toggle/spec/tspc_toggle; run bin/lutrim kitdivider build/signoff/tspc.sim.tspc_toggle/spec/tspc_toggle}

test compare-divider-wrong-corner {a tspc_toggle log of another corner fails} -body {
    set root [tree]
    set ss [file join $root build signoff tspc spec tspc_toggle ss run.log]
    file copy -force [file join $root build signoff tspc spec tspc_toggle tt run.log] $ss
    lindex [fails {table $root}] 1
} -match glob -result {*tspc_toggle/ss/run.log: run at tt, 1.2 V, 25 C, not at ss}

test kitcheck-divider-share {a toggle frequency, energy and area of tspc_div2_1 0.99 % off either way pass and 1.01 % off fail} -body {
    list [misses {tspc_div2_1,tt,toggle_ghz} {5.55445 5.55555 5.44555 5.44445}] \
        [misses {tspc_div2_1,ss,energy_fj} {16.1584 16.1616 15.8416 15.8384}] \
        [misses {tspc_div2_1,layout,area_um2} {23.8207 23.8254 23.3537 23.3490}]
} -result {{0 1 0 1} {0 1 0 1} {0 1 0 1}}

test kitcheck-divider-kit-rows {the kit divider's rows are not checked against this run} -body {
    misses {kit_divider,tt,toggle_ghz} {9.0}
} -result 0

test kitcheck-divider-missing-log {a run without the tspc_toggle log at ss fails} -body {
    set root [tree]
    table $root
    file delete [file join $root build signoff tspc spec tspc_toggle ss run.log]
    check $root [file join $root build char compare.csv]
} -match glob -result {error {no run log build/signoff/tspc/spec/tspc_toggle/ss/run.log}}

test kitcheck-divider-garbled-log {a log whose energy is no number fails} -body {
    set root [tree]
    table $root
    sandbox::write [file join $root build signoff tspc spec tspc_toggle tt run.log] \
        "Circuit: * run at tt, 1.2 v, 25 c\ntoggle_ghz = 5.5\nenergy_fj = 2O.0\n"
    check $root [file join $root build char compare.csv]
} -match glob -result {error {*tspc_toggle/tt/run.log:3: energy_fj has no number: 2O.0}}

test kitcheck-divider-garbled-row {a tspc_div2_1 row whose value is no number fails} -body {
    set root [tree]
    table $root
    check $root [report_with $root {tspc_div2_1,ss,toggle_ghz} 3.5GHz]
} -match glob -result {error {*.csv:*: toggle_ghz has no number: 3.5GHz}}

test kitcheck-divider-missing-row {a report without the energy of tspc_div2_1 at tt fails} -body {
    misses {tspc_div2_1,tt,energy_fj} {{}}
} -match glob -result {{error {*.csv has no row tspc_div2_1,tt,energy_fj}}}

test kitcheck-divider-missing-area {a run without the LEF of tspc_div2_1 fails} -body {
    set root [tree]
    table $root
    file delete [file join $root build lef tspc_div2_1.lef]
    check $root [file join $root build char compare.csv]
} -match glob -result {error {no LEF *build/lef/tspc_div2_1.lef}}

test kitcheck-divider-none {a report without rows of tspc_div2_1 fails} -body {
    set root [tree]
    table $root
    set path [file join $root build char compare.csv]
    sandbox::write $path [join [lsearch -all -inline -not [split [sandbox::read $path] \n] tspc_div2_1,*] \n]
    check $root $path
} -match glob -result {error {*compare.csv has no rows of tspc_div2_1}}

test kitcheck-divider-extra-row {a row of tspc_div2_1 that is no figure of the comparison fails} -body {
    set root [tree]
    table $root
    set path [file join $root build char compare.csv]
    sandbox::write $path "[sandbox::read $path]tspc_div2_1,tt,fmin_mhz,0.02\n"
    check $root $path
} -match glob -result {error {*compare.csv: tspc_div2_1 at tt, fmin_mhz is no figure of the comparison}}

test kitcheck-committed {the committed report holds every row of tspc_dff_1 and names its run and fmin log} -body {
    set report [::lutrim::compare::read_report [file join $::sandbox::root runs tspc_vs_kit.csv]]
    set rows [dict get $report rows]
    set found {}
    foreach corner {tt ss} {
        foreach figure $::lutrim::compare::figures {
            lappend found [dict exists $rows tspc_dff_1 $corner $figure] [dict exists $rows sg13g2_dfrbp_1 $corner $figure]
        }
    }
    list [lsort -unique $found] [dict exists $rows tspc_dff_1 {ff 1.32 V 125 C} fmin_mhz] \
        [expr {[llength [dict get $report runs]] > 0}] [expr {[dict get $report fmin] ne ""}]
} -result {1 1 1 1}

test kitcheck-command {the command prints each miss and fails, or prints the count} -setup {
    set copy [sandbox::make kitcheck]
    table [tree $copy]
} -body {
    set report [file join $copy build char compare.csv]
    set good [sandbox::run $copy kitcheck $report $fmin_good]
    set off [report_with $copy {tspc_dff_1,tt,hold rise 0 0} 9.2e-11]
    set bad [sandbox::run $copy kitcheck $off $fmin_good]
    set missing [sandbox::run $copy kitcheck $report]
    set none [sandbox::run $copy kitcheck]
    list [dict get $good status] [string trim [dict get $good stdout]] \
        [string trim [dict get $bad stdout]] [sandbox::error_line $bad] \
        [sandbox::error_line $missing] [sandbox::error_line $none]
} -cleanup {
    sandbox::remove $copy
} -match glob -result {0 {kitcheck: 62 figures in build/char/compare.csv agree with this run within 1 % (a time within 1 % or 0.5 ps)} {differs: tspc_dff_1 at tt, hold rise 0 0: 92 ps in build/char/edited.*.csv against 90 ps in this run} {lutrim: 1 of 62 figures in build/char/edited.*.csv differ from this run by more than 1 % (a time by more than 1 % and 0.5 ps)} {lutrim: no run log build/signoff/tspc/spec/tspc_fmin/fh/run.log} {lutrim: kitcheck needs a comparison report and may take the tspc_fmin run log and the folder of tspc_toggle runs}}

file delete -force $scratch
cleanupTests
