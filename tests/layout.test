package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] cases sandbox.tcl]

namespace eval ::lutrim {}
set ::lutrim::root $::sandbox::root
set dir [file join $::sandbox::root lutrim]
source [file join $dir pkgIndex.tcl]
package require lutrim

proc devices {sizes} {
    list [catch {::lutrim::layout::devices $sizes} result] $result
}

test nx-range {Nx of 1 and 10 are drawn, 0 and 11 are refused} -body {
    lmap nx {0 1 10 11} {
        lindex [devices [list nx $nx]] 0
    }
} -result {1 0 0 1}

test nx-just-past {the refusal names the range} -body {
    devices {nx 11}
} -result {1 {layout: nx 11 is outside 1 to 10}}

test nx-not-integer {an Nx that is no whole number is refused} -body {
    lmap nx {2.5 x {}} {lindex [devices [list nx $nx]] 0}
} -result {1 1 1}

test nx-device {Nx names the npn13G2 device and its parameter} -body {
    devices {nx 3}
} -result {0 {nx {npn13G2_nx3 npn13G2 Nx=3}}}

test role-nx-device {ROLE_nx gives an npn13G2 of its own role beside nx} -body {
    devices {nx 2 follower_nx 1 follower_w 0.6 follower_l 7.35}
} -result {0 {nx {npn13G2_nx2 npn13G2 Nx=2} follower_nx {npn13G2_nx1 npn13G2 Nx=1} follower {rppd_w0p60_l7p35 rppd w=0.600u l=7.350u}}}

test role-nx-garbled {a ROLE_nx that is no whole number from 1 to 10 is refused by name} -body {
    list [devices {follower_nx 1x}] [lindex [devices {follower_nx 0}] 0]
} -result {{1 {layout: follower_nx 1x is outside 1 to 10}} 1}

test rppd-minimum {an rppd of 0.50 um is drawn and one of 0.49 um in either size is refused} -body {
    list [lindex [devices {load_w 0.50 load_l 0.50}] 0] \
        [lindex [devices {load_w 0.49 load_l 0.50}] 0] \
        [lindex [devices {load_w 0.50 load_l 0.49}] 0]
} -result {0 1 1}

test rppd-no-length {a width without its length is refused} -body {
    devices {tail_w 1.0}
} -result {1 {layout: tail_w has no tail_l}}

test rsil-device {a role ending in _rsil names an rsil and its size} -body {
    devices {tail_rsil_w 0.6 tail_rsil_l 10.8}
} -result {0 {tail_rsil {rsil_w0p60_l10p80 rsil w=0.600u l=10.800u}}}

test rsil-minimum {an rsil of 0.50 um is drawn and one of 0.49 um in either size is refused} -body {
    list [lindex [devices {tail_rsil_w 0.50 tail_rsil_l 0.50}] 0] \
        [devices {tail_rsil_w 0.49 tail_rsil_l 0.50}] \
        [lindex [devices {tail_rsil_w 0.50 tail_rsil_l 0.49}] 0]
} -result {0 {1 {layout: tail_rsil resistor size 0.49 is below the rsil minimum of 0.5 um}} 1}

test rsil-count {a segment count is no device, beside the rppd and rsil of the same tail} -body {
    devices {tail_w 0.5 tail_l 1.54 tail_rsil_w 0.5 tail_rsil_l 12.42 tail_rsil_n 10}
} -result {0 {tail {rppd_w0p50_l1p54 rppd w=0.500u l=1.540u} tail_rsil {rsil_w0p50_l12p42 rsil w=0.500u l=12.420u}}}

test rsil-garbled {a garbled rsil width is refused by name} -body {
    devices {tail_rsil_w 0,5 tail_rsil_l 10.8}
} -result {1 {layout: tail_rsil_w '0,5' is no size in um}}

test mos-device {mnN and mpN name a thin-oxide PCell and its size} -body {
    list [devices {mn3 {0.42 0.13}}] [devices {mp7 {1.12 0.13}}]
} -result {{0 {mn3 {nmos_w0p42_l0p13 nmos w=0.420u l=0.130u}}} {0 {mp7 {pmos_w1p12_l0p13 pmos w=1.120u l=0.130u}}}}

test mos-minimum {a width of 0.15 um is drawn and one of 0.14 um is refused} -body {
    list [lindex [devices {mn1 {0.15 0.13}}] 0] [devices {mn1 {0.14 0.13}}]
} -result {0 {1 {layout: mn1 width 0.14 is below the kit minimum of 0.15 um}}}

test mos-garbled {a size that is no width and length is refused, garbled in either place} -body {
    lmap size {0.42 {0.42 0.13 2} {wide 0.13} {0.42 long} "0.42 \{"} {
        lindex [devices [list mp2 $size]] 0
    }
} -result {1 1 1 1 1}

test mos-garbled-length {a garbled length is named in the refusal} -body {
    devices {mn2 {0.42 long}}
} -result {1 {layout: mn2 '0.42 long' is no width and length in um}}

test device-name-third-decimal {sizes that differ in the third decimal get names of their own} -body {
    lmap length {1.11 1.115 1.12} {
        lindex [dict get [lindex [devices [list load_w 1.0 load_l $length]] 1] load] 0
    }
} -result {rppd_w1p00_l1p11 rppd_w1p00_l1p115 rppd_w1p00_l1p12}

cleanupTests
