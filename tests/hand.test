package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

set lutrim [file join $::sandbox::root bin lutrim]
set fixtures [file join $::sandbox::root tests fixtures hand]
set cases [file join $::sandbox::root tests cases hand]
set scratch [file join $::sandbox::root build tests hand.[pid]]
file mkdir $scratch

# the package in this interpreter, for its procedures
namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

proc fixture {bench} {
    return "$bench=[file join $::fixtures $bench.log]"
}

proc all_fixtures {} {
    lmap bench {
        cml_buf_l cml_buf_l_timing cml_buf_m cml_buf_m_timing cml_buf_h cml_buf_h_timing
        cml_and2_l cml_and2_l_timing cml_and2_m cml_and2_m_timing cml_and2_h cml_and2_h_timing
        cml_and2_m_fmax ring_m fmax_scan_m ring_and2_m fmax_scan_and2_m soa
        cml_latch_l cml_latch_l_timing cml_latch_m cml_latch_m_timing cml_latch_h cml_latch_h_timing
        cml_div2_l cml_div2_l_timing cml_div2_m cml_div2_m_timing cml_div2_h cml_div2_h_timing
        cml_div2_m_fmax toggle_scan_div2_m ring_latch_m ripple tspc_toggle toggle_scan_tspc tspc_slew
    } {fixture $bench}
}

# a copy of a fixture with one line's value replaced
proc variant {bench name value} {
    set text [sandbox::read [file join $::fixtures $bench.log]]
    set changed [regsub -line -all "^$name = \\S+\$" $text "$name = $value" text]
    if {$changed == 0} {
        error "fixture $bench has no line '$name = ...'"
    }
    set path [file join $::scratch $bench.$name.[incr ::variants].log]
    sandbox::write $path $text
    return "$bench=$path"
}
set variants 0

proc hand {args} {
    set status [catch {exec [info nameofexecutable] $::lutrim hand {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc off_lines {output} {
    return [lsearch -all -inline [split $output \n] *OFF]
}

# the committed runs

test fixtures-hold {every figure of the committed tt runs lies on its check} -body {
    lassign [hand {*}[all_fixtures]] status output
    list $status [lindex [split $output \n] end] [off_lines $output]
} -result {0 {lutrim hand: 253 comparisons, 0 off, 1 more off and listed in signoff/pending} {}}

# a factor of 2, a swapped sense, a swapped edge

test swing-doubled {a swing of twice I x R is off} -body {
    lassign [hand [variant cml_buf_m swing_mv 5.66e+02]] status output
    list $status [llength [off_lines $output]]
} -result {1 2}

test swing-halved {a swing of half I x R is off} -body {
    lassign [hand [variant cml_buf_l swing_mv 1.45e+02]] status output
    list $status [llength [off_lines $output]]
} -result {1 2}

test tail-sign {a tail current of the wrong sense is off} -body {
    lassign [hand [variant cml_buf_h tail_ma -2.007]] status output
    list $status [regexp {cml_buf_h +tail_ma .* OFF} $output]
} -result {1 1}

test tail-doubled {a tail current twice (VCC - VBE) / R is off} -body {
    lassign [hand [variant cml_buf_m tail_ma 1.61]] status output
    regexp {cml_buf_m +tail_ma .* OFF} $output
} -result 1

test emitter-doubled {an emitter current of twice the tail over Nx is off} -body {
    lassign [hand [variant cml_buf_h emitter_ma 1.3402]] status output
    list $status [llength [off_lines $output]]
} -result {1 2}

test power-doubled {a power of twice VCC x I is off} -body {
    lassign [hand [fixture cml_buf_m] [variant cml_buf_m_timing power_mw 4.02]] status output
    list $status [llength [off_lines $output]]
} -result {1 1}

test tran-swing-halved {a transient swing of half the static one is off} -body {
    lassign [hand [fixture cml_buf_l] [variant cml_buf_l_timing swing_tran_mv 145.4]] status output
    list $status [llength [off_lines $output]]
} -result {1 2}

test static-swing-swapped {static swings of the wrong sign, as from swapped outputs, are off} -body {
    lassign [hand [variant cml_buf_m swing_mv -283.35] [fixture cml_buf_m_timing]] status output
    list $status [llength [off_lines $output]]
} -result {1 4}

test delay-faster-edge {delay_ps taken from the faster edge is off, rise slower} -body {
    # the fixture's rise is 3.921 ps and its fall 3.750 ps
    lassign [hand [fixture cml_buf_m] [variant cml_buf_m_timing delay_ps 3.7498530000e+00]] status output
    list $status [regexp {cml_buf_m_timing +delay_ps +3.75 +check +3.921 .* OFF} $output]
} -result {1 1}

test delay-faster-edge-fall {delay_ps taken from the faster edge is off, fall slower} -setup {
    set text [sandbox::read [file join $fixtures cml_buf_m_timing.log]]
    set text [string map {
        "delay_rise_ps = 3.9205440000e+00" "delay_rise_ps = 3.7498530000e+00"
        "delay_fall_ps = 3.7498530000e+00" "delay_fall_ps = 3.9205440000e+00"
    } $text]
    set fall_slower [file join $scratch fall_slower.log]
    sandbox::write $fall_slower $text
} -body {
    set right [hand [fixture cml_buf_m] cml_buf_m_timing=$fall_slower]
    sandbox::write $fall_slower [string map {"delay_ps = 3.9205440000e+00" "delay_ps = 3.7498530000e+00"} $text]
    set wrong [hand [fixture cml_buf_m] cml_buf_m_timing=$fall_slower]
    list [lindex $right 0] [lindex $wrong 0] [regexp {delay_ps +3.75 +check +3.921 .* OFF} [lindex $wrong 1]]
} -result {0 1 1}

test fo3-faster-edge {delay_fo3_ps taken from the faster edge is off} -body {
    # the fixture's rise is 5.230 ps and its fall 5.097 ps
    lassign [hand [fixture cml_buf_h] [variant cml_buf_h_timing delay_fo3_ps 5.0965540000e+00]] status output
    list $status [regexp {cml_buf_h_timing +delay_fo3_ps +5.097 +check +5.23 .* OFF} $output]
} -result {1 1}

test ring-twice {a chain delay twice the ring's stage delay is off} -body {
    lassign [hand [fixture cml_buf_m] [fixture cml_buf_m_timing] [variant ring_m ring_stage_ps 1.95]] status output
    list $status [regexp {cml_buf_m +delay_ps +3.921 +check +1.95 .* OFF} $output]
} -result {1 1}

test ring-fo3-half {a standard-load delay half the ring's is off} -body {
    lassign [hand [fixture cml_buf_m] [fixture cml_buf_m_timing] [variant ring_m ring_fo3_stage_ps 19.6]] status output
    list $status [regexp {cml_buf_m +delay_fo3_ps +9.787 +check +19.6 .* OFF} $output]
} -result {1 1}

test fmax-half {an fmax of half the scan's is off} -body {
    lassign [hand [fixture cml_buf_m] [fixture cml_buf_m_timing] [variant fmax_scan_m fmax_scan_ghz 96]] status output
    list $status [regexp {fmax_ghz .* OFF} $output]
} -result {1 1}

test vce-doubled {a VCE of twice VBE is off, for every HBT that the hand checks cover} -body {
    # 6 of cml_buf, 6 upper of cml_and2, 12 upper of cml_latch, and 6 followers and 24 upper of cml_div2
    lassign [hand [variant soa vce_max_v 1.72]] status output
    list $status [llength [off_lines $output]]
} -result {1 54}

test vce-count {a VCE log with the six cml_buf values alone, as before cml_and2 joined, fails} -setup {
    set text [sandbox::read [file join $fixtures soa.log]]
    set lines [split [string trimright $text \n] \n]
    set kept {}
    set count 0
    foreach line $lines {
        if {[string match "vce_max_v = *" $line] && [incr count] > 6} {
            continue
        }
        lappend kept $line
    }
    set path [file join $scratch soa_six.log]
    sandbox::write $path "[join $kept \n]\n"
} -body {
    hand soa=$path
} -result {1 {lutrim: soa printed 6 values of vce_max_v, 81 expected (6 of cml_buf, 15 of cml_and2, 18 of cml_latch, 42 of cml_div2)}}

# cml_and2: two VBE under the tail, the two inputs, the follower in the lower ring

test and2-tail-doubled {a cml_and2 tail current twice (VCC - 2 VBE) / R is off, and one of the wrong sense} -body {
    set doubled [hand [variant cml_and2_m tail_ma 1.54]]
    set reversed [hand [variant cml_and2_l tail_ma -0.2987]]
    list [lindex $doubled 0] [regexp {cml_and2_m +tail_ma .* OFF} [lindex $doubled 1]] \
        [lindex $reversed 0] [regexp {cml_and2_l +tail_ma .* OFF} [lindex $reversed 1]]
} -result {1 1 1 1}

test and2-tail-one-vbe {a tail taken as one VBE under VCC, as in cml_buf, is off} -body {
    # (2.5 - 0.85) / R_tail of cml_and2_h is about 4.1 mA
    lassign [hand [variant cml_and2_h tail_ma 4.1]] status output
    list $status [regexp {cml_and2_h +tail_ma .* OFF} $output]
} -result {1 1}

test and2-swing-halved {a cml_and2 swing of half I x R is off on each of its six values} -body {
    lassign [hand [variant cml_and2_h swing_mv 142]] status output
    list $status [llength [off_lines $output]]
} -result {1 6}

test and2-emitter-doubled {an emitter current of twice the tail over Nx is off} -body {
    lassign [hand [variant cml_and2_m emitter_ma 0.795]] status output
    list $status [llength [off_lines $output]]
} -result {1 4}

test and2-lower-faster-edge {delay_lower_ps taken from the faster edge is off} -body {
    # the fixture's lower rise is 11.40 ps and its fall 11.72 ps
    lassign [hand [fixture cml_and2_m] [variant cml_and2_m_timing delay_lower_ps 1.1402500000e+01]] status output
    list $status [regexp {cml_and2_m_timing +delay_lower_ps +11.4 +check +11.72 .* OFF} $output]
} -result {1 1}

test and2-upper-for-lower {the upper input's delay printed as the lower one's is off} -body {
    lassign [hand [fixture cml_and2_m] [variant cml_and2_m_timing delay_lower_ps 6.2476260000e+00]] status output
    list $status [regexp {cml_and2_m_timing +delay_lower_ps .* OFF} $output]
} -result {1 1}

test and2-power-doubled {a cml_and2 power of twice VCC x I is off} -body {
    lassign [hand [fixture cml_and2_l] [variant cml_and2_l_timing power_mw 1.49]] status output
    list $status [llength [off_lines $output]]
} -result {1 1}

test and2-ring-lower {a lower delay twice the lower ring's stage, less its follower, is off} -body {
    lassign [hand [fixture cml_and2_m] [fixture cml_and2_m_timing] [variant ring_and2_m ring_lower_stage_ps 6.4]] \
        status output
    list $status [regexp {cml_and2_m +delay_lower_ps +12.82 +check +6.4 .* OFF} $output]
} -result {1 1}

test and2-ring-upper {an upper delay half the upper ring's stage is off} -body {
    lassign [hand [fixture cml_and2_m] [fixture cml_and2_m_timing] [variant ring_and2_m ring_upper_stage_ps 12.5]] \
        status output
    list $status [regexp {cml_and2_m +delay_upper_ps +6.248 +check +12.5 .* OFF} $output]
} -result {1 1}

test and2-fmax-half {a lower-input fmax of half the scan's is off} -body {
    lassign [hand [fixture cml_and2_m_fmax] [variant fmax_scan_and2_m fmax_scan_ghz 38]] status output
    list $status [regexp {cml_and2_m +fmax_ghz .* OFF} $output]
} -result {1 1}

test and2-scan-alone {the fmax scan without the bisection's log fails} -body {
    hand [fixture fmax_scan_and2_m]
} -result {1 {lutrim: fmax_scan_and2_m is checked against cml_and2_m_fmax, whose log is not given}}

test density-doubled {a current for each um of rppd twice the hand tail over the narrower width is off} -body {
    # cml_buf_h is 2.2 um wide throughout, cml_and2_m's loads and tail rppd 1.0 um
    set buf [hand [variant cml_buf_h rppd_ma_per_um 2.01]]
    set and2 [hand [variant cml_and2_m rppd_ma_per_um 1.59]]
    list [lindex $buf 0] [regexp {cml_buf_h +rppd_ma_per_um .* OFF} [lindex $buf 1]] \
        [lindex $and2 0] [regexp {cml_and2_m +rppd_ma_per_um .* OFF} [lindex $and2 1]]
} -result {1 1 1 1}

test density-rsil-width {an rsil current taken over the rppd's width in place of the rsil's is off} -body {
    # cml_and2_h: 1.991 mA over the rppd's 2.5 um is 0.796, over the rsil's 1.5 um 1.327
    lassign [hand [variant cml_and2_h rsil_ma_per_um 0.7963]] status output
    list $status [regexp {cml_and2_h +rsil_ma_per_um +0.7963 +check +1.306 .* OFF} $output]
} -result {1 1}

test density-rsil-unequal {a tail whose rsil segments differ in width fails} -setup {
    set copy [sandbox::make]
    set path [file join $copy cells cml_and2_l.cdl]
    sandbox::write $path [string map {"XRS2 TAIL_2 TAIL_3 VEE rsil w=0.5u" "XRS2 TAIL_2 TAIL_3 VEE rsil w=0.6u"} \
        [sandbox::read $path]]
} -body {
    set result [sandbox::run $copy hand [fixture cml_and2_l]]
    list [dict get $result status] [string trim [dict get $result stderr]]
} -cleanup {
    sandbox::remove $copy
} -result {1 {lutrim: cells/cml_and2_l.cdl: the rsil segments differ in width}}

test and2-sizes {the sizes of cml_and2_m come from its schematic, the rsil chain segment by segment} -body {
    ::lutrim::hand::and2_sizes [file join $::sandbox::root cells cml_and2_m.cdl]
} -result {load {1 1.115} load2 {1 1.115} tail {1 1.07} nx 2 rsil {{0.6 10.8} {0.6 10.8} {0.6 10.8} {0.6 10.8} {0.6 10.8}}}

test and2-no-rsil {a cml_and2 schematic without rsil segments fails, and one with a garbled segment} -setup {
    set text [sandbox::read [file join $::sandbox::root cells cml_and2_m.cdl]]
    set plain [file join $scratch plain.cdl]
    sandbox::write $plain [regsub -all -line {^XRS.*\n} $text ""]
    set garbled [file join $scratch garbled.cdl]
    sandbox::write $garbled [string map {"XRS3 TAIL_3 TAIL_4 VEE rsil w=0.6u l=10.8u" "XRS3 TAIL_3 TAIL_4 VEE rsil w=0.6u"} $text]
} -body {
    list [catch {::lutrim::hand::and2_sizes $plain} a] $a [catch {::lutrim::hand::and2_sizes $garbled} b] $b
} -match glob -result {1 {*plain.cdl: no rsil segment of the tail} 1 {*garbled.cdl: no rsil size in 'XRS3 TAIL_3 TAIL_4 VEE rsil w=0.6u'}}

test vbe-at {VBE is 0.86 V at 0.8 mA, one kT/q lower at 0.8 / e mA, and no current gives none} -body {
    list [format %.4f [::lutrim::hand::vbe_at 0.8]] [format %.4f [::lutrim::hand::vbe_at [expr {0.8 / exp(1)}]]] \
        [catch {::lutrim::hand::vbe_at 0} message] $message
} -result {0.8600 0.8343 1 {no VBE at an emitter current of 0 mA}}

test rsil-hand {rsil of 0.6 by 10.8 um: 7 ohm a square and two heads of 4.5 ohm um} -body {
    list [format %.1f [::lutrim::hand::resistor_ohm rsil 0.6 10.8]] [catch {::lutrim::hand::resistor_ohm rsil 0.6 -1}] \
        [catch {::lutrim::hand::resistor_ohm rhigh 0.6 10.8} message] $message
} -result {141.0 1 1 {no sheet resistance of rhigh}}

test tran-count {a timing log with another number of swings than the static one fails} -body {
    set text [sandbox::read [file join $fixtures cml_buf_m_timing.log]]
    set path [file join $scratch one_swing.log]
    sandbox::write $path [regsub -line {^swing_tran_mv = 2.8269800000e\+02\n} $text ""]
    hand [fixture cml_buf_m] cml_buf_m_timing=$path
} -result {1 {lutrim: cml_buf_m_timing prints 1 transient swings and cml_buf_m 2 static ones}}

# the lowest clock frequency of tspc_dff_1 at fh

test tspc-fixture-holds {the committed fh run's fmin lies on its hold estimate} -body {
    lassign [hand [fixture tspc_fmin]] status output
    list $status [lindex [split $output \n] end] [off_lines $output]
} -result {0 {lutrim hand: 1 comparisons, 0 off} {}}

test tspc-fmin-high {an fmin 20.1 % above the hold estimate is off} -body {
    lassign [hand tspc_fmin=[file join $cases tspc_fmin_high.log]] status output
    list $status [regexp {tspc_dff_1 +fmin_mhz +2.083 +check +1.734 +\+20.1 % .* OFF} $output]
} -result {1 1}

test tspc-fmin-low {an fmin 20.1 % below the hold estimate is off} -body {
    lassign [hand tspc_fmin=[file join $cases tspc_fmin_low.log]] status output
    list $status [regexp {tspc_dff_1 +fmin_mhz +1.386 +check +1.734 +-20.1 % .* OFF} $output]
} -result {1 1}

test tspc-no-hold {a log without the hold estimate fails} -body {
    hand tspc_fmin=[file join $cases tspc_fmin_no_hold.log]
} -match glob -result {1 {lutrim: *tspc_fmin_no_hold.log: no figure fmin_hold_mhz}}

test tspc-garbled {an fmin line with no number fails} -body {
    hand tspc_fmin=[file join $cases tspc_fmin_garbled.log]
} -match glob -result {1 {lutrim: *tspc_fmin_garbled.log:2: fmin_mhz has no number: 1.76l84}}

test tspc-typical {a tt run is not checked against the fh hold estimate} -body {
    hand tspc_fmin=[file join $cases tspc_fmin_tt.log]
} -match glob -result {1 {lutrim: *tspc_fmin_tt.log: run at tt, 1.2 V, 25 C; the checks hold at ff, 1.32 V, 125 C}}

# the CLK max_transition of tspc_div2_1 at fh

test slew-fixture-holds {the committed fh run divides at the bound and not at the next slew} -body {
    lassign [hand [fixture tspc_slew]] status output
    list $status [lindex [split $output \n] end] [off_lines $output]
} -result {0 {lutrim hand: 1 comparisons, 0 off} {}}

test slew-wrong-at-bound {one crossing wrong at the bound, or none wrong one slew past it, is off} -body {
    set out {}
    foreach {name value} {wrong 1 wrong_past 0} {
        lassign [hand [variant tspc_slew $name $value]] status output
        lappend out $status [llength [off_lines $output]]
    }
    lassign [hand [variant tspc_slew wrong_past 1]] status output
    lappend out $status [llength [off_lines $output]]
} -result {1 1 1 1 0 0}

test slew-not-past {a slower run that is not slower than the bound fails} -body {
    hand [variant tspc_slew past_slew_ns 0.3294]
} -match glob -result {1 {lutrim: tspc_div2_1 max_transition_ns: the slower run at 0.3294 lies not past the bound 0.3294}}

test slew-missing {a log without the slower run, or with a garbled count, fails} -body {
    set text [sandbox::read [file join $fixtures tspc_slew.log]]
    set path [file join $scratch slew_no_past.log]
    sandbox::write $path [regsub -line {^wrong_past = .*\n} $text ""]
    list [hand tspc_slew=$path] [hand [variant tspc_slew wrong 0x]]
} -match glob -result {{1 {lutrim: *slew_no_past.log: no figure wrong_past}} {1 {lutrim: *: wrong has no number: 0x}}}

test slew-typical {a tt run is not read as the fh bound} -body {
    set text [sandbox::read [file join $fixtures tspc_slew.log]]
    set path [file join $scratch slew_tt.log]
    sandbox::write $path [string map {"run at ff, 1.32 v, 125 c (corner fh)" "run at tt, 1.2 v, 125 c (corner tt)"} $text]
    hand tspc_slew=$path
} -match glob -result {1 {lutrim: *slew_tt.log: run at tt, 1.2 V, 125 C; the checks hold at ff, 1.32 V, 125 C}}

# the limits, just inside and just past, both ways

test compare-edges {a figure 10 % off passes and 10.1 % off fails, above and below} -body {
    lmap measured {109.9 110.1 90.1 89.9} {
        lindex [::lutrim::hand::compare x swing_mv $measured 100.0] 0
    }
} -result {1 0 1 0}

test compare-no-check {a check of zero is off, and one that is no number cannot be compared} -body {
    list [lindex [::lutrim::hand::compare x swing_mv 1.0 0] 0] \
        [catch {::lutrim::hand::compare x swing_mv 1.0 nan} b] $b \
        [catch {::lutrim::hand::compare x swing_mv {} 1.0} c] $c
} -result {0 1 {x swing_mv: cannot compare 1.0 with nan} 1 {x swing_mv: cannot compare  with 1.0}}

test rppd-hand {rppd of 1 by 7.6 um: 260 ohm a square and two heads} -body {
    format %.1f [::lutrim::hand::resistor_ohm rppd 1.0 7.60]
} -result 2046.0

test rppd-bad {rppd with no positive size fails} -body {
    list [catch {::lutrim::hand::resistor_ohm rppd 0 1} a] $a [catch {::lutrim::hand::resistor_ohm rppd 1 x} b]
} -result {1 {rppd needs a positive width and length, not w=0 l=1} 1}

# missing and garbled input

test missing-log {a log that is not there fails} -body {
    hand cml_buf_m=[file join $scratch none.log]
} -match glob -result {1 {lutrim: no run log *none.log}}

test garbled-figure {a figure line with no number fails} -body {
    hand cml_buf_m=[file join $cases garbled.log]
} -match glob -result {1 {lutrim: *garbled.log:12: tail_ma has no number: 8.04e-01x}}

test no-circuit {a log that names no corner fails} -body {
    hand cml_buf_m=[file join $cases no_circuit.log]
} -match glob -result {1 {lutrim: *no_circuit.log: no line 'Circuit: * run at CORNER, VDD v, TEMP c'}}

test missing-figure {a log without tail_ma fails} -body {
    hand cml_buf_m=[file join $cases no_tail.log]
} -match glob -result {1 {lutrim: *no_tail.log: no figure tail_ma}}

test other-corner {a run at ss is not checked against typical hand values} -body {
    hand cml_buf_m=[file join $cases ss_corner.log]
} -match glob -result {1 {lutrim: *ss_corner.log: run at ss, 2.375 V, 125 C; the checks hold at tt, 2.5 V, 25 C}}

test twice-printed {a figure printed twice where once is meant fails} -body {
    hand cml_buf_m=[file join $cases tail_twice.log]
} -match glob -result {1 {lutrim: *tail_twice.log: tail_ma printed 2 times, once expected}}

test ring-alone {a second simulation without its first fails} -body {
    hand [fixture ring_m]
} -result {1 {lutrim: ring_m is checked against cml_buf_m_timing, whose log is not given}}

test timing-alone {a timing log without its static one fails} -body {
    hand [fixture cml_buf_l_timing]
} -result {1 {lutrim: cml_buf_l_timing is checked against cml_buf_l, whose log is not given}}

test unknown-bench {a bench with no checks fails} -body {
    hand [fixture cml_buf_m] other=[file join $fixtures cml_buf_m.log]
} -result {1 {lutrim: no checks for bench other}}

test bad-word {an argument that is no BENCH=LOG pair fails} -body {
    hand cml_buf_m
} -result {1 {lutrim: hand takes BENCH=LOG, not 'cml_buf_m'}}

test no-arguments {hand with no logs fails} -body {
    hand
} -result {1 {lutrim: hand needs BENCH=LOG pairs}}

test cdl-no-tail {a schematic without its tail resistor fails} -body {
    list [catch {::lutrim::hand::cdl_sizes [file join $cases no_tail.cdl]} message] $message
} -match glob -result {1 {*no_tail.cdl: no rppd line for XRT}}

test cdl-sizes {the sizes of cml_buf_m come from its schematic} -body {
    ::lutrim::hand::cdl_sizes [file join $::sandbox::root cells cml_buf_m.cdl]
} -result {load {1.0 1.10} load2 {1.0 1.10} tail {1.0 7.60} nx 1}

file delete -force $scratch
# the counter's comparison, judged in this interpreter against a pending list of the test's own
proc counter_verdict {log pending} {
    set results [::lutrim::hand::check [dict create tspc_counter [file join $::cases $log] \
        counter_sta [file join $::cases counter_sta.rpt]]]
    lassign [::lutrim::hand::verdict $results $pending] off open lines
    return [list $off $open [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 0 5]]
}

test counter-clock-holds {the rising run's highest clock within 15 % of the flow's static timing} -body {
    counter_verdict tspc_counter.log {}
} -result {0 0 {tspc_counter clock_max_mhz 2450 check 2400 +2.1}}

test counter-clock-high {a highest clock 15.1 % above the static timing is off} -body {
    counter_verdict tspc_counter_high.log {}
} -result {1 0 {tspc_counter clock_max_mhz 2762 check 2400 +15.1}}

test counter-clock-low {a highest clock 15.1 % below the static timing is off} -body {
    counter_verdict tspc_counter_low.log {}
} -result {1 0 {tspc_counter clock_max_mhz 2038 check 2400 -15.1}}

test counter-clock-listed {an off comparison that signoff/pending lists is open} -body {
    counter_verdict tspc_counter_low.log {{tspc_counter clock_max_mhz}}
} -result {0 1 {tspc_counter clock_max_mhz 2038 check 2400 -15.1}}

test counter-clock-stale {a listed comparison that holds fails} -body {
    counter_verdict tspc_counter.log {{tspc_counter clock_max_mhz}}
} -result {1 0 {tspc_counter clock_max_mhz 2450 check 2400 +2.1}}

test hand-open-items {pending rows under lutrim:hand are read as label and figure} -body {
    ::lutrim::hand::open_items "lutrim:hand:tspc_counter:clock_max_mhz  reason\nlutrim:counter:clock_tt  x\n"
} -result {{tspc_counter clock_max_mhz}}

test counter-sta-missing {the counter's log without the timing report fails} -body {
    hand tspc_counter=[file join $cases tspc_counter.log]
} -result {1 {lutrim: tspc_counter is checked against counter_sta, whose log is not given}}

test counter-sta-none {a timing report without a period line fails} -body {
    hand tspc_counter=[file join $cases tspc_counter.log] counter_sta=[file join $cases counter_sta_none.rpt]
} -match glob -result {1 {lutrim: *counter_sta_none.rpt: 0 lines 'CLOCK period_min = X fmax = Y', one expected}}

test counter-sta-two {a timing report with two clocks fails} -body {
    hand tspc_counter=[file join $cases tspc_counter.log] counter_sta=[file join $cases counter_sta_two.rpt]
} -match glob -result {1 {lutrim: *counter_sta_two.rpt: 2 lines 'CLOCK period_min = X fmax = Y', one expected}}

cleanupTests

# cml_latch and cml_div2: the tree of cml_and2 with a clock pair, the divider's followers, and the
# second simulations of its toggle rate and self-oscillation

# a copy of a fixture with every value of one figure times a factor
proc scaled {bench name factor} {
    set lines {}
    foreach line [split [sandbox::read [file join $::fixtures $bench.log]] \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            set line "$name = [format %.6e [expr {$value * $factor}]]"
        }
        lappend lines $line
    }
    set path [file join $::scratch $bench.$name.[incr ::variants].log]
    sandbox::write $path [join $lines \n]
    return "$bench=$path"
}

# the value of a figure printed once in a fixture
proc figure {bench name} {
    set text [sandbox::read [file join $::fixtures $bench.log]]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "fixture $bench has no line '$name = ...'"
    }
    return $value
}

# a copy of a fixture with lines of one figure dropped after the first count
proc thinned {bench name count} {
    set kept {}
    set seen 0
    foreach line [split [sandbox::read [file join $::fixtures $bench.log]] \n] {
        if {[string match "$name = *" $line] && [incr seen] > $count} {
            continue
        }
        lappend kept $line
    }
    set path [file join $::scratch $bench.$name.thinned.[incr ::variants].log]
    sandbox::write $path [join $kept \n]
    return "$bench=$path"
}

test latch-tail-doubled {a cml_latch tail current of twice the hand figure is off} -body {
    lassign [hand [scaled cml_latch_m tail_ma 2]] status output
    list $status [regexp {cml_latch_m +tail_ma .* OFF} $output]
} -result {1 1}

test latch-swing-halved {a cml_latch swing of half I x R is off in every open and held state} -body {
    lassign [hand [scaled cml_latch_h swing_mv 0.5]] status output
    list $status [llength [lsearch -all [off_lines $output] {cml_latch_h *swing_mv*}]]
} -result {1 6}

test latch-emitter-doubled {a clock-pair emitter current of twice the tail over Nx is off} -body {
    lassign [hand [scaled cml_latch_l emitter_ma 2]] status output
    list $status [llength [off_lines $output]]
} -result {1 4}

test latch-faster-edge {a latch delay taken from the faster edge of Q is off} -body {
    set rise [figure cml_latch_m_timing delay_rise_ps]
    set fall [figure cml_latch_m_timing delay_fall_ps]
    lassign [hand [fixture cml_latch_m] [variant cml_latch_m_timing delay_ps [expr {min($rise, $fall)}]]] status output
    list $status [regexp {cml_latch_m_timing +delay_ps .* OFF} $output]
} -result {1 1}

test latch-power-doubled {a latch power of twice VCC x I is off} -body {
    lassign [hand [fixture cml_latch_h] [scaled cml_latch_h_timing power_mw 2]] status output
    list $status [regexp {cml_latch_h_timing +power_mw .* OFF} $output]
} -result {1 1}

test div2-tail-doubled {a divider drawing twice both trees and both followers is off} -body {
    lassign [hand [scaled cml_div2_m tail_ma 2]] status output
    list $status [regexp {cml_div2_m +tail_ma .* OFF} $output]
} -result {1 1}

test div2-follower-doubled {a follower pull-down current of twice the hand figure is off} -setup {
    set text [sandbox::read [file join $fixtures cml_div2_m.log]]
    set values [regexp -all -inline -line {^rppd_ma_per_um = (\S+)$} $text]
    set follower [lindex $values 3]
    set path [file join $scratch div2_follower.log]
    sandbox::write $path [string map [list "rppd_ma_per_um = $follower" \
        "rppd_ma_per_um = [format %.6e [expr {2 * $follower}]]"] $text]
} -body {
    lassign [hand cml_div2_m=$path] status output
    list $status [llength [off_lines $output]]
} -result {1 1}

test div2-emitter-count {a divider log whose emitter lines are not in threes fails} -body {
    hand [thinned cml_div2_l emitter_ma 5]
} -result {1 {lutrim: cml_div2_l prints 5 values of emitter_ma, a multiple of 3 expected}}

test div2-rppd-count {a divider log without the follower's pull-down fails} -body {
    hand [thinned cml_div2_h rppd_ma_per_um 1]
} -result {1 {lutrim: cml_div2_h prints 1 values of rppd_ma_per_um, 2 expected (tree, follower)}}

test div2-sizes {the divider's sizes are its latch tree's and its follower's} -body {
    set sizes [::lutrim::hand::div2_sizes [file join $::sandbox::root cells cml_div2_m.cdl]]
    list [dict get $sizes nx] [dict get $sizes follower_nx] [dict get $sizes follower] [llength [dict get $sizes rsil]]
} -result {2 1 {0.6 7.35} 5}

test div2-no-follower {a divider schematic without its follower, or with two latch versions, fails} -body {
    set missing [catch {::lutrim::hand::div2_sizes [file join $cases div2_no_follower.cdl]} one]
    set mixed [catch {::lutrim::hand::div2_sizes [file join $cases div2_mixed.cdl]} other]
    list $missing [string match *XQF1* $one] $mixed [string match {*not one cml_latch version*} $other]
} -result {1 1 1 1}

test div2-edges {the divider's delay is its slower edge of Q, rise or fall} -setup {
    set first [figure cml_div2_m_timing delay_rise_ps]
    set second [figure cml_div2_m_timing delay_fall_ps]
    set text [sandbox::read [file join $fixtures cml_div2_m_timing.log]]
    set swapped [string map [list "delay_rise_ps = $first" "delay_rise_ps = $second" \
        "delay_fall_ps = $second" "delay_fall_ps = $first"] $text]
    set path [file join $scratch div2_swapped.log]
} -body {
    set results {}
    foreach log [list $text $swapped] {
        sandbox::write $path $log
        lappend results [lindex [hand [fixture cml_div2_m] cml_div2_m_timing=$path] 0]
        set slow [expr {max($first, $second)}]
        set fast [expr {min($first, $second)}]
        regsub -line {^delay_ps = \S+$} $log "delay_ps = $fast" wrong
        sandbox::write $path $wrong
        lappend results [lindex [hand [fixture cml_div2_m] cml_div2_m_timing=$path] 0]
    }
    set results
} -result {0 1 0 1}

test div2-latch-delay {a divider delay twice its latch and follower is off, and one half of it} -body {
    set common [list [fixture cml_div2_m] [fixture cml_latch_m] [fixture cml_latch_m_timing] \
        [fixture cml_and2_m] [fixture cml_and2_m_timing]]
    lassign [hand {*}$common [scaled cml_div2_m_timing delay_ps 2]] high output_high
    lassign [hand {*}$common [scaled cml_div2_m_timing delay_ps 0.5]] low output_low
    list $high [regexp {cml_div2_m +delay_ps .* OFF} $output_high] $low [regexp {cml_div2_m +delay_ps .* OFF} $output_low]
} -result {1 1 1 1}

test toggle-edges {a toggle rate 9.9 % above and below the scan holds, 10.1 % is off} -body {
    set scan [figure toggle_scan_div2_m toggle_scan_ghz]
    set results {}
    foreach factor {1.099 0.901 1.101 0.899} {
        lappend results [lindex [hand [variant cml_div2_m_fmax toggle_ghz [expr {$scan * $factor}]] \
            [fixture toggle_scan_div2_m]] 0]
    }
    set results
} -result {0 0 1 1}

test tspc-toggle-edges {a tspc_div2_1 toggle rate 9.9 % above and below the scan holds, 10.1 % is off} -body {
    set scan [figure toggle_scan_tspc toggle_scan_ghz]
    set results {}
    foreach factor {1.099 0.901 1.101 0.899} {
        lappend results [lindex [hand [variant tspc_toggle toggle_ghz [expr {$scan * $factor}]] \
            [fixture toggle_scan_tspc]] 0]
    }
    set results
} -result {0 0 1 1}

test tspc-scan-alone {the tspc_div2_1 scan without the search's log fails} -body {
    hand [fixture toggle_scan_tspc]
} -result {1 {lutrim: toggle_scan_tspc is checked against tspc_toggle, whose log is not given}}

test tspc-toggle-garbled {a toggle rate that is no number fails} -body {
    lassign [hand [variant tspc_toggle toggle_ghz 5.5x9] [fixture toggle_scan_tspc]] status output
    list $status [string match {*toggle_ghz has no number: 5.5x9*} $output]
} -result {1 1}

test tspc-toggle-missing {a toggle search that found no rate fails} -body {
    set text [sandbox::read [file join $::fixtures tspc_toggle.log]]
    regsub -line -all {^toggle_ghz = \S+$} $text {} text
    set path [file join $::scratch tspc_toggle.none.log]
    sandbox::write $path $text
    lassign [hand tspc_toggle=$path [fixture toggle_scan_tspc]] status output
    list $status [string match {*no figure toggle_ghz*} $output]
} -result {1 1}

test self-doubled {a self-oscillation of twice the latch ring's is off} -body {
    lassign [hand [fixture cml_div2_m] [fixture cml_div2_m_timing] [scaled ring_latch_m ring_self_ghz 0.5]] status output
    list $status [regexp {cml_div2_m +self_ghz .* OFF} $output]
} -result {1 1}

test scan-alone {the toggle scan without the search's log fails} -body {
    hand [fixture toggle_scan_div2_m]
} -result {1 {lutrim: toggle_scan_div2_m is checked against cml_div2_m_fmax, whose log is not given}}

test ripple-current-doubled {a chain current of twice its cells' static tails is off} -body {
    lassign [hand [fixture cml_buf_m] [fixture cml_div2_m] [scaled ripple icc_ma 2]] status output
    list $status [regexp {ripple +icc_ma .* OFF} $output]
} -result {1 1}

test ripple-doubled {a ripple of twice that of the cells extracted apart is off} -body {
    lassign [hand [fixture cml_buf_m] [fixture cml_div2_m] [scaled ripple icc_pp_pct 2]] status output
    list $status [regexp {ripple +icc_pp_pct .* OFF} $output]
} -result {1 1}

test ripple-alone {the ripple log without the divider's static one fails} -body {
    hand [fixture cml_buf_m] [fixture ripple]
} -result {1 {lutrim: ripple is checked against cml_div2_m, whose log is not given}}
