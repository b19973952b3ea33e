# shipped versions of cml_div2: two cml_latch trees of the same version and the clock follower,
# an npn13G2 of follower_nx emitters on an rppd pull-down of follower_w by follower_l um. The
# follower carries near 0.25, 0.5 and 1.0 mA at tt, and its pull-down is at least 1 um wide for
# each 1.2 mA it carries at fh, 1.23 times that.
source [file join [file dirname [info script]] cml_latch.tcl]
set follower {
    l {follower_nx 1 follower_w 0.5 follower_l 12.4}
    m {follower_nx 1 follower_w 0.6 follower_l 7.35}
    h {follower_nx 2 follower_w 1.2 follower_l 7.34}
}
dict for {version sizes} $follower {
    dict set shipped $version [dict merge [dict get $shipped $version] $sizes]
}
unset follower version sizes
