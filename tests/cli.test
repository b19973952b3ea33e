package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set lutrim [file join $::sandbox::root bin lutrim]
set cases $::sandbox::cases
set cell cml_buf_m

set probe [sandbox::make probe]
if {[llength [sandbox::stubbed]] > 0} {
    puts "note: stub in test copies for [join [sandbox::stubbed] {, }]"
}
sandbox::remove $probe

# listing

test cells-central {lists the three cml_buf cells of the tree} -body {
    set listed [exec [info nameofexecutable] $lutrim cells]
    lmap cell {cml_buf_h cml_buf_l cml_buf_m} {expr {$cell in $listed}}
} -result {1 1 1}

test cells-rule {a cell needs its schematic and its family's Magic script} -setup {
    set copy [sandbox::make]
    foreach name {foo_l foo_m foo_x bar_m qux_h_at plain} {
        sandbox::write [file join $copy cells $name.cdl] "* $name\n"
    }
    foreach name {foo qux plain baz} {
        sandbox::write [file join $copy layout $name.tcl] ""
    }
} -body {
    set result [sandbox::run $copy cells]
    set listed [split [string trim [dict get $result stdout]] \n]
    list [dict get $result status] [lsearch -all -inline -regexp $listed {^(foo|bar|qux|plain|baz)}]
} -cleanup {
    sandbox::remove $copy
} -result {0 {foo_l foo_m plain qux_h_at}}

test help {help exits 0 and names every command} -body {
    set text [exec [info nameofexecutable] $lutrim help]
    lmap word {build cells help -kit} {expr {[string first $word $text] >= 0}}
} -result {1 1 1 1}

# errors without a build

test unknown-command {an unknown command is one error line} -body {
    set result [sandbox::run $::sandbox::root frobnicate]
    list [dict get $result status] [sandbox::error_line $result]
} -result {1 {lutrim: unknown command frobnicate (try lutrim help)}}

test no-command {no command is one error line} -body {
    set result [sandbox::run $::sandbox::root]
    list [dict get $result status] [sandbox::error_line $result]
} -match glob -result {1 {lutrim: no command*}}

test unknown-option {an unknown option is one error line} -body {
    set result [sandbox::run $::sandbox::root -- -fast build all]
    list [dict get $result status] [sandbox::error_line $result]
} -match glob -result {1 {lutrim: unknown option -fast*}}

# errors that must leave earlier views alone

test unknown-cell {an unknown cell is refused before any build} -setup {
    set copy [sandbox::make]
    set marks [sandbox::placeholders $copy $cell]
} -body {
    set result [sandbox::run $copy build $cell nosuch_m]
    list [dict get $result status] [sandbox::error_line $result] [sandbox::untouched $copy $cell $marks]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: unknown cell nosuch_m (no cells/nosuch_m.cdl)} 1}

test no-pdk-root {PDK_ROOT unset} -setup {
    set copy [sandbox::make]
    set marks [sandbox::placeholders $copy $cell]
} -body {
    set result [sandbox::run $copy -unset PDK_ROOT build $cell]
    list [dict get $result status] [sandbox::error_line $result] [sandbox::untouched $copy $cell $marks]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: PDK_ROOT is not set, so kit ihp-sg13g2 cannot be found} 1}

test no-kit-in-pdk-root {PDK_ROOT without ihp-sg13g2} -setup {
    set copy [sandbox::make]
    set marks [sandbox::placeholders $copy $cell]
    set empty [file join $copy build emptypdk]
    file mkdir $empty
} -body {
    set result [sandbox::run $copy -env [list PDK_ROOT $empty] build $cell]
    list [dict get $result status] [sandbox::error_line $result] [sandbox::untouched $copy $cell $marks]
} -cleanup {
    sandbox::remove $copy
} -match glob -result {1 {lutrim: kit ihp-sg13g2 not found at */build/emptypdk/ihp-sg13g2 (PDK_ROOT=*/build/emptypdk)} 1}

test unknown-kit {kit nokit} -setup {
    set copy [sandbox::make]
    set marks [sandbox::placeholders $copy $cell]
} -body {
    set result [sandbox::run $copy -- -kit nokit build $cell]
    list [dict get $result status] [sandbox::error_line $result] [sandbox::untouched $copy $cell $marks]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: unknown kit nokit (known: ihp-sg13g2)} 1}

# tool failures, through the layout step of the tree

test magic-fails {a Magic failure is one line and keeps earlier views} -setup {
    set copy [sandbox::make]
    set marks [sandbox::placeholders $copy $cell]
    set log [file join $copy build tools.log]
} -body {
    set result [sandbox::run $copy -path [file join $cases broken-magic] \
        -env [list FAKE_TOOL_LOG $log] build $cell]
    set line [sandbox::error_line $result]
    list [dict get $result status] \
        [expr {[regexp -nocase {^lutrim: .*magic} $line] ? "names magic" : $line}] \
        [expr {[file exists $log] && [string match "magic *" [sandbox::read $log]]}] \
        [sandbox::untouched $copy $cell $marks]
} -cleanup {
    sandbox::remove $copy
} -result {1 {names magic} 1 1}

test klayout-fails {a KLayout failure is one line and keeps earlier views} -setup {
    set copy [sandbox::make]
    set marks [sandbox::placeholders $copy $cell]
    set log [file join $copy build tools.log]
} -body {
    set result [sandbox::run $copy -path [file join $cases broken-klayout] \
        -env [list FAKE_TOOL_LOG $log] build $cell]
    set line [sandbox::error_line $result]
    list [dict get $result status] \
        [expr {[regexp -nocase {^lutrim: .*klayout} $line] ? "names klayout" : $line}] \
        [expr {[file exists $log] && [string match "klayout *" [sandbox::read $log]]}] \
        [sandbox::untouched $copy $cell $marks]
} -cleanup {
    sandbox::remove $copy
} -result {1 {names klayout} 1 1}

test klayout-own-tmpdir {KLayout runs with a temporary folder inside its own build folder} -setup {
    set copy [sandbox::make]
    set log [file join $copy build tools.log]
} -body {
    sandbox::run $copy -path [file join $cases tmpdir-klayout] -env [list FAKE_TOOL_LOG $log] build $cell
    set recorded [string trim [sandbox::read $log]]
    string match "TMPDIR=[file join $copy build tmp $cell].*/scratch" $recorded
} -cleanup {
    sandbox::remove $copy
} -result 1

# results handling, always with the stub layout step

proc stub_copy {} {
    set copy [sandbox::make]
    file copy -force [file join $::cases stub layout.tcl] [file join $copy lutrim layout.tcl]
    return $copy
}

test build-moves-views {a successful build replaces both views and clears its folder} -setup {
    set copy [stub_copy]
    set marks [sandbox::placeholders $copy $cell]
} -body {
    set result [sandbox::run $copy -path [file join $cases working-tools] -- -kit ihp-sg13g2 build $cell]
    list [dict get $result status] [dict get $result stderr] \
        [sandbox::read [file join $copy build gds $cell.gds]] \
        [sandbox::read [file join $copy build lef $cell.lef]] \
        [glob -nocomplain -directory [file join $copy build tmp] *]
} -cleanup {
    sandbox::remove $copy
} -result [list 0 {} "stub gds of $cell\n" "stub lef of $cell\n" {}]

test build-missing-view {a layout step without a LEF keeps both earlier views} -setup {
    set copy [stub_copy]
    set marks [sandbox::placeholders $copy $cell]
} -body {
    set result [sandbox::run $copy -path [file join $cases working-tools] \
        -env {STUB_LAYOUT_SKIP lef} build $cell]
    list [dict get $result status] [sandbox::error_line $result] [sandbox::untouched $copy $cell $marks]
} -cleanup {
    sandbox::remove $copy
} -match glob -result [list 1 "lutrim: $cell: layout step left no build/tmp/$cell.*/$cell.lef" 1]

test build-long-error {a layout error of several lines is reported as its first line} -setup {
    set copy [stub_copy]
    set marks [sandbox::placeholders $copy $cell]
} -body {
    set result [sandbox::run $copy -path [file join $cases working-tools] \
        -env [list STUB_LAYOUT_ERROR "\nslice rail short at (1.0, 2.0)\n    while executing\n\"box\""] \
        build $cell]
    list [dict get $result status] [sandbox::error_line $result] [sandbox::untouched $copy $cell $marks]
} -cleanup {
    sandbox::remove $copy
} -result [list 1 "lutrim: $cell: slice rail short at (1.0, 2.0)" 1]

cleanupTests
