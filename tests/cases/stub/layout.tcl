namespace eval ::lutrim::layout {}

# stands in for the layout step: runs both tools, then writes small views
proc ::lutrim::layout::build {cell workdir} {
    foreach {tool option} {klayout -v magic --version} {
        if {[catch {exec $tool $option >& [file join $workdir $tool.out]}]} {
            error "$tool failed on $cell, see [file join $workdir $tool.out]"
        }
    }
    if {[info exists ::env(STUB_LAYOUT_ERROR)]} {
        error $::env(STUB_LAYOUT_ERROR)
    }

    set views {gds lef}
    if {[info exists ::env(STUB_LAYOUT_SKIP)]} {
        set views [lsearch -all -inline -not $views $::env(STUB_LAYOUT_SKIP)]
    }
    foreach view $views {
        set channel [open [file join $workdir $cell.$view] w]
        puts $channel "stub $view of $cell"
        close $channel
    }
}
