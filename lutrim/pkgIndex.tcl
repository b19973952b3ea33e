package ifneeded lutrim 0.1 [list apply {{dir} {
    # util, kit and main first, because other files may register commands while loading
    set first {util.tcl kit.tcl main.tcl}
    set files {}
    foreach name $first {
        lappend files [file join $dir $name]
    }
    foreach file [lsort [glob -nocomplain -directory $dir *.tcl]] {
        set name [file tail $file]
        if {$name ni $first && $name ne "pkgIndex.tcl"} {
            lappend files $file
        }
    }

    foreach file $files {
        if {[catch {uplevel #0 [list source $file]} message]} {
            return -code error "lutrim/[file tail $file]: [lindex [split [string trim $message] \n] 0]"
        }
    }
    package provide lutrim 0.1
}} $dir]
