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
    return $root
}

# the table from a tree, with the library's root and PDK_ROOT pointed at it
proc table {root {fmin ""}} {
    if {$fmin eq ""} {
        set fmin $::fmin_good
    }
    set saved_root $::lutrim::root
    set saved_pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::lutrim::root $root
    set ::env(PDK_ROOT) [file join $root pdk]
    try {
        return [::lutrim::compare::table {tspc_dff_1 sg13g2_dfrbp_1} $fmin]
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

test compare-rows {each cell at tt and ss, with the larger edge, the least and greatest leakage and the lowest clock} -body {
    join [rows [table [tree]]] \n
} -result [join {
    {tspc_dff_1 tt 27.22 207 300 20 90 30.0 16.0 0.50 9.00 1.76 MHz}
    {sg13g2_dfrbp_1 tt 52.62 131 240 40 15 69.0 24.0 1.50 20.00 static}
    {tspc_dff_1 ss 27.22 407 500 20 90 30.0 16.0 0.50 9.00 1.76 MHz}
    {sg13g2_dfrbp_1 ss 52.62 261 480 40 15 69.0 24.0 1.50 20.00 static}
} \n]

test compare-header {the header is the datasheet's with the lowest clock at 125 C} -body {
    set lines [split [table [tree]] \n]
    set index [lsearch -regexp $lines {^cell }]
    lindex $lines $index
} -result {cell           corner area um2 FO1 ps 23.4 fF ps setup ps hold ps toggle fJ idle fJ leak min nW leak max nW fmin 125 C}

test compare-names-run {the text names the run, the fmin log and the static cell} -body {
    set text [string map {\n " "} [table [tree]]]
    list [string match {From ``bin/lutrim char tspc_dff_1 sg13g2_dfrbp_1`` on of the test case at commit of the test case.*} $text] \
        [string match {*fmin_mhz of ``*/tspc_fmin.log`` (run at ff, 1.32 V, 125 C, written *} $text] \
        [string match {*``sg13g2_dfrbp_1`` is static and holds data with the clock stopped.*} $text]
} -result {1 1 1}

test compare-two-runs {results of two runs name both} -body {
    set root [tree]
    foreach corner {tt ss} {
        sandbox::write [file join $root build char $corner sg13g2_dfrbp_1.run] "command {bin/lutrim char sg13g2_dfrbp_1} date {of the second case} commit {of the second case}\n"
    }
    set text [string map {\n " "} [table $root]]
    list [string match {*(tspc_dff_1 at tt, tspc_dff_1 at ss); from ``bin/lutrim char sg13g2_dfrbp_1``*(sg13g2_dfrbp_1 at tt, sg13g2_dfrbp_1 at ss).*} $text]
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
    lindex [fails {::lutrim::compare::table {tspc_dff_1 sg13g2_dfrbp_2} $fmin_good}] 1
} -match glob -result {no storage kind for sg13g2_dfrbp_2 *}

test compare-same-cell {a cell against itself fails} -body {
    lindex [fails {::lutrim::compare::table {tspc_dff_1 tspc_dff_1} $fmin_good}] 1
} -result {compare needs two different cells}

test compare-command {the command writes build/char/compare.rst and fails on a missing log} -setup {
    set copy [sandbox::make compare]
    tree $copy
} -body {
    set pdk [list PDK_ROOT [file join $copy pdk]]
    set written [sandbox::run $copy -env $pdk compare tspc_dff_1 sg13g2_dfrbp_1 $fmin_good]
    set text [sandbox::read [file join $copy build char compare.rst]]
    set missing [sandbox::run $copy -env $pdk compare tspc_dff_1 sg13g2_dfrbp_1]
    set extra [sandbox::run $copy -env $pdk compare tspc_dff_1 sg13g2_dfrbp_1 $fmin_good more]
    list [dict get $written status] [llength [rows $text]] [sandbox::error_line $missing] [sandbox::error_line $extra]
} -cleanup {
    sandbox::remove $copy
} -match glob -result {0 4 {lutrim: no run log build/signoff/tspc/spec/tspc_fmin/fh/run.log} {lutrim: compare needs two cells and may take the tspc_fmin run log}}

file delete -force $scratch
cleanupTests
