package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set cases [file join $::sandbox::cases bench]

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

# a copy with the tiny template, a run folder and signoff's settings for it
proc bench_copy {{cells {cml_buf_l}}} {
    set copy [sandbox::make bench]
    file copy [file join $::cases tiny.sp] [file join $copy benches tiny.sp]
    set folder [file join $copy build run]
    set netlist [file join $folder cells.spice]
    sandbox::write $netlist [join [lmap cell $cells {
        string cat ".subckt $cell A A_N Y Y_N VCC VEE VBIAS VDD\n.ends $cell\n"
    }] ""]
    sandbox::write [file join $folder header.spice] "* header\n"
    sandbox::write [file join $copy build extracted cml_buf_m.spice] \
        ".subckt cml_buf_m A A_N Y Y_N VCC VEE VBIAS VDD\n.ends cml_buf_m\n"
    set settings [dict create SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST $netlist SIGNOFF_CORNER fh SIGNOFF_PROCESS ff SIGNOFF_VDD 2.625 SIGNOFF_TEMP 125]
    return [list $copy $settings]
}

proc in_copy {copy script} {
    set saved $::lutrim::root
    set ::lutrim::root $copy
    try {
        uplevel 1 $script
    } finally {
        set ::lutrim::root $saved
    }
}

# the deck

test deck-filled {the template gets the cell, its Nx, the header, its netlist and the load's} -setup {
    lassign [bench_copy] copy settings
} -body {
    in_copy $copy {
        set text [::lutrim::bench::deck [file join $copy benches tiny.sp] cml_buf_l $settings]
    }
    set lines [split $text \n]
    list [lindex $lines 0] \
        [llength [lsearch -all -regexp $lines {^\.include .*/(header|cells|cml_buf_m)\.spice$}]] \
        [lsearch -inline $lines {xdut *}] [lsearch -inline $lines {print *}]
} -cleanup {
    sandbox::remove $copy
} -result {{* run at ff, 2.625 V, 125 C (corner fh), cml_buf_l from benches/tiny.sp} 3 {xdut a a_n y y_n vcc 0 vbias vdd_cmos cml_buf_l} {print 1}}

test deck-own-load {a load of the cell under test comes from signoff's netlist alone} -setup {
    lassign [bench_copy cml_buf_m] copy settings
} -body {
    in_copy $copy {
        set text [::lutrim::bench::deck [file join $copy benches tiny.sp] cml_buf_m $settings]
    }
    llength [lsearch -all -regexp [split $text \n] {^\.include }]
} -cleanup {
    sandbox::remove $copy
} -result 2

test deck-no-load-netlist {a load cell without an extracted netlist fails} -setup {
    lassign [bench_copy] copy settings
    file delete [file join $copy build extracted cml_buf_m.spice]
} -body {
    in_copy $copy {
        list [catch {::lutrim::bench::deck [file join $copy benches tiny.sp] cml_buf_l $settings} message] $message
    }
} -cleanup {
    sandbox::remove $copy
} -result {1 {no netlist of cml_buf_m (build/extracted/cml_buf_m.spice); run signoff extract first}}

test deck-wrong-netlist {a netlist that holds another cell fails} -setup {
    lassign [bench_copy cml_buf_h] copy settings
} -body {
    in_copy $copy {
        list [catch {::lutrim::bench::deck [file join $copy benches tiny.sp] cml_buf_l $settings} message] $message
    }
} -cleanup {
    sandbox::remove $copy
} -result {1 {build/run/cells.spice holds no subcircuit cml_buf_l}}

test deck-unfilled {a placeholder with no value fails} -setup {
    lassign [bench_copy] copy settings
    sandbox::write [file join $copy benches tiny.sp] "* tiny\nxdut a b @cell@\n.param g = @gain@\n"
} -body {
    in_copy $copy {
        list [catch {::lutrim::bench::deck [file join $copy benches tiny.sp] cml_buf_l $settings} message] $message
    }
} -cleanup {
    sandbox::remove $copy
} -result {1 {no value for @gain@ in the sizes of cml_buf_l}}

test deck-no-version {a cell without a version suffix fails} -body {
    list [catch {::lutrim::bench::fill "x @cell@" cml_buf} message] $message
} -result {1 {cell cml_buf has no version suffix _l, _m or _h}}

test deck-no-title {a template whose first line is no title fails} -setup {
    lassign [bench_copy] copy settings
    sandbox::write [file join $copy benches tiny.sp] "xdut a b @cell@\n"
} -body {
    in_copy $copy {
        list [catch {::lutrim::bench::deck [file join $copy benches tiny.sp] cml_buf_l $settings} message] $message
    }
} -cleanup {
    sandbox::remove $copy
} -result {1 {benches/tiny.sp has no title line}}

test deck-version {@version@ is the cell's version, so a driver of the same version can be named} -body {
    lmap cell {cml_buf_l cml_buf_h} {::lutrim::bench::fill "xdrv a b cml_buf_@version@" $cell}
} -result {{xdrv a b cml_buf_l} {xdrv a b cml_buf_h}}

test deck-kit-devices {a follower's npn13g2 and rppd need no netlist of their own, in either case} -setup {
    lassign [bench_copy] copy settings
    sandbox::write [file join $copy benches tiny.sp] \
        "* tiny\nxdut a b @cell@\nxq vcc a b 0 npn13g2 nx=1\nxr b 0 0 rppd w=0.5u l=6u\nxs b 0 0 RSIL w=0.5u l=6u\n"
} -body {
    in_copy $copy {
        set text [::lutrim::bench::deck [file join $copy benches tiny.sp] cml_buf_l $settings]
    }
    llength [lsearch -all -regexp [split $text \n] {^\.include }]
} -cleanup {
    sandbox::remove $copy
} -result 2

test deck-unknown-device {a subcircuit that is neither a cell nor a kit device still needs a netlist} -setup {
    lassign [bench_copy] copy settings
    sandbox::write [file join $copy benches tiny.sp] "* tiny\nxdut a b @cell@\nxq vcc a b 0 npn13g2x nx=1\n"
} -body {
    in_copy $copy {
        list [catch {::lutrim::bench::deck [file join $copy benches tiny.sp] cml_buf_l $settings} message] $message
    }
} -cleanup {
    sandbox::remove $copy
} -result {1 {no netlist of npn13g2x (build/extracted/npn13g2x.spice); run signoff extract first}}

test instantiated {x lines name their subcircuit last, before any parameters, across continuations} -body {
    ::lutrim::bench::instantiated "xa 1 2 cell_a\nXb 1 2 cell_b w=1\nxc 1\n+ 2 cell_c\nr1 1 2 1k\nxd 1 2 cell_a"
} -result {cell_a cell_b cell_c}

# the log

test log-clean {a log with a circuit and no error passes, gmin stepping notes included} -body {
    ::lutrim::bench::check_log "Circuit: * x\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nswing_mv = 1\n"
} -result {}

test log-errors {errors, failed measures and unusable vectors fail the run} -body {
    lmap line {
        "Error: measure  tx  when(WHEN) : out of interval"
        " meas tran tx when v(a)=5 rise=1 failed!"
        "Warning from checkvalid: vector tx is not available or has zero length."
        "doAnalyses: TRAN:  Timestep too small; time = 1e-10"
        "    Simulation interrupted due to error!"
    } {
        catch {::lutrim::bench::check_log "Circuit: * x\n$line\n"}
    }
} -result {1 1 1 1 1}

test log-no-circuit {a log in which ngspice read no circuit fails} -body {
    list [catch {::lutrim::bench::check_log "Note: nothing\n"} message] $message
} -result {1 {ngspice read no circuit}}

# the command

test command-runs {lutrim bench writes run.sp and run.log and prints the log} -setup {
    lassign [bench_copy] copy settings
} -body {
    set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] -env $settings \
        bench tiny cml_buf_l]
    list [dict get $result status] [dict get $result stdout] \
        [file exists [file join $copy build run run.sp]] [file exists [file join $copy build run run.log]]
} -cleanup {
    sandbox::remove $copy
} -result [list 0 "Circuit: * run at ff, 2.625 V, 125 C (corner fh), cml_buf_l from benches/tiny.sp\nswing_mv = 2.8e+02\n" 1 1]

test command-error-line {an error line in the log fails the command} -setup {
    lassign [bench_copy] copy settings
} -body {
    set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] \
        -env [dict merge $settings {FAKE_NGSPICE_LINE "Error: no such vector y"}] bench tiny cml_buf_l]
    list [dict get $result status] [sandbox::error_line $result]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: ngspice log line 3: Error: no such vector y}}

test command-ngspice-status {an ngspice that exits non-zero fails the command} -setup {
    lassign [bench_copy] copy settings
} -body {
    set result [sandbox::run $copy -path [file join $::sandbox::cases failing-ngspice] -env $settings \
        bench tiny cml_buf_l]
    list [dict get $result status] [sandbox::error_line $result]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: ngspice failed on build/run/run.sp: child process exited abnormally}}

test command-no-settings {lutrim bench outside a signoff command bench fails} -setup {
    lassign [bench_copy] copy settings
} -body {
    set result [sandbox::run $copy -env [dict remove $settings SIGNOFF_NETLIST] \
        -unset SIGNOFF_NETLIST bench tiny cml_buf_l]
    list [dict get $result status] [sandbox::error_line $result]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: SIGNOFF_NETLIST is not set (bench runs as a signoff command bench)}}

test command-no-template {a template that is not there fails} -setup {
    lassign [bench_copy] copy settings
} -body {
    set result [sandbox::run $copy -env $settings bench nosuch cml_buf_l]
    list [dict get $result status] [sandbox::error_line $result]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: no bench template benches/nosuch.sp}}

test command-arguments {bench takes exactly a template and a cell} -body {
    set result [sandbox::run $::sandbox::root bench tiny]
    list [dict get $result status] [sandbox::error_line $result]
} -result {1 {lutrim: bench takes a template name and a cell}}

# decks that share one bench

# templates without placeholders, each instantiating a cell of signoff's netlist
proc plain_decks {copy args} {
    foreach name $args {
        sandbox::write [file join $copy benches $name.sp] \
            "* $name\nxa a a_n y y_n vcc 0 vbias vdd cml_buf_l\n.end\n"
    }
}

test decks-in-order {lutrim decks runs each template in turn and keeps their logs together in run.log} -setup {
    lassign [bench_copy] copy settings
    plain_decks $copy first second
} -body {
    set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] -env $settings \
        decks first second]
    set run [sandbox::read [file join $copy build run run.log]]
    list [dict get $result status] [regexp -all {Circuit: \* run at ff} $run] \
        [regexp {first\.sp.*second\.sp} $run] [file exists [file join $copy build run second.sp]]
} -cleanup {
    sandbox::remove $copy
} -result {0 2 1 1}

test decks-error-line {an error line in a deck's log fails the command} -setup {
    lassign [bench_copy] copy settings
    plain_decks $copy first
} -body {
    set result [sandbox::run $copy -path [file join $::sandbox::cases fake-ngspice] \
        -env [dict merge $settings {FAKE_NGSPICE_LINE "Error: no such vector y"}] decks first]
    list [dict get $result status] [sandbox::error_line $result]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: ngspice log line 3: Error: no such vector y}}

test decks-arguments {decks needs a template, each named once, and names that are names} -setup {
    lassign [bench_copy] copy settings
} -body {
    set none [sandbox::run $copy -env $settings decks]
    set twice [sandbox::run $copy -env $settings decks first first]
    set bad [sandbox::run $copy -env $settings decks Tiny]
    set missing [sandbox::run $copy -env $settings decks nosuch]
    lmap result [list $none $twice $bad $missing] {sandbox::error_line $result}
} -cleanup {
    sandbox::remove $copy
} -result {{lutrim: decks needs one or more template names} {lutrim: decks names a template twice} {lutrim: bench template name 'Tiny' is not a name} {lutrim: no bench template benches/nosuch.sp}}

cleanupTests
