namespace eval ::lutrim::layout {}

# one variable that a sizing file sets, read in a child interpreter
proc ::lutrim::layout::setting {path name kind} {
    if {![file readable $path]} {
        error "layout: no sizing file $path"
    }
    set reader [interp create]
    try {
        if {[catch {$reader eval [list source $path]} message]} {
            error "layout: $path does not read: $message"
        }
        if {![$reader eval [list info exists $name]]} {
            error "layout: $path sets no $kind $name"
        }
        return [$reader eval [list set $name]]
    } finally {
        interp delete $reader
    }
}

proc ::lutrim::layout::sizes {base version} {
    set path [file join $::lutrim::root sizing $base.tcl]
    set shipped [setting $path shipped dict]
    if {![dict exists $shipped $version]} {
        error "layout: $path has no version $version"
    }
    return [dict get $shipped $version]
}

# two decimals, or three where the size has them, so that no two drawn sizes share a name
proc ::lutrim::layout::number {value} {
    set text [format %.3f $value]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return [string map {. p} $text]
}

# One kit device a role: nx or ROLE_nx gives an npn13G2 of that role, a pair ROLE_w and ROLE_l
# an rppd (an rsil where ROLE ends in _rsil), and mnN or mpN, set to a width and a length, a
# thin-oxide nMOS or pMOS. Other keys, such as a segment count ROLE_n, are no device.
proc ::lutrim::layout::devices {sizes} {
    set devices {}
    dict for {key value} $sizes {
        if {[regexp {^m([np])[0-9]+$} $key -> type]} {
            if {![string is list $value] || [llength $value] != 2
                    || ![string is double -strict [lindex $value 0]]
                    || ![string is double -strict [lindex $value 1]]} {
                error "layout: $key '$value' is no width and length in um"
            }
            lassign $value width length
            foreach number [list $width $length] minimum {0.15 0.13} what {width length} {
                if {$number < $minimum} {
                    error "layout: $key $what $number is below the kit minimum of $minimum um"
                }
            }
            set name ${type}mos_w[number $width]_l[number $length]
            dict set devices $key [list $name ${type}mos w=[format %.3fu $width] l=[format %.3fu $length]]
        } elseif {[regexp {^(.+_)?nx$} $key]} {
            if {![string is integer -strict $value] || $value < 1 || $value > 10} {
                error "layout: $key $value is outside 1 to 10"
            }
            dict set devices $key [list npn13G2_nx$value npn13G2 Nx=$value]
        } elseif {[regexp {^(.+)_w$} $key -> role]} {
            if {![dict exists $sizes ${role}_l]} {
                error "layout: $key has no ${role}_l"
            }
            set length [dict get $sizes ${role}_l]
            set kind [expr {[string match *_rsil $role] ? "rsil" : "rppd"}]
            foreach number [list $value $length] suffix {w l} {
                if {![string is double -strict $number]} {
                    error "layout: ${role}_$suffix '$number' is no size in um"
                }
                if {$number < 0.5} {
                    error "layout: $role resistor size $number is below the $kind minimum of 0.5 um"
                }
            }
            set name ${kind}_w[number $value]_l[number $length]
            dict set devices $role [list $name $kind w=[format %.3fu $value] l=[format %.3fu $length]]
        }
    }
    return $devices
}

proc ::lutrim::layout::run {tool log command} {
    set status [catch {exec {*}$command >& $log < /dev/null} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "layout: $tool exited with status [lindex $code 2], see $log"
        }
        error "layout: $tool did not run ($message), see $log"
    }
}

proc ::lutrim::layout::parts {cell} {
    set path [file join $::lutrim::root sizing $cell.tcl]
    set parts [setting $path parts list]
    if {[llength $parts] < 2} {
        error "layout: $path names fewer than two parts"
    }
    return $parts
}

# an array is drawn from the views of its parts, which must be built first
proc ::lutrim::layout::build_array {cell workdir} {
    set root $::lutrim::root
    set script [file join $root layout $cell.tcl]
    if {![file readable $script]} {
        error "layout: no Magic script $script"
    }
    set parts [parts $cell]
    foreach part $parts {
        foreach {kind folder} {gds gds lef lef} {
            set path [file join $root build $folder $part.$kind]
            if {![file isfile $path]} {
                error "layout: part $part of $cell has no [::lutrim::relative $path]; build it first"
            }
        }
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set workdir [file normalize $workdir]
    file mkdir $workdir
    set job [dict create root $root cell $cell workdir $workdir parts $parts \
        gds [file join $root build gds] lef [file join $root build lef]]
    return [magic $cell $workdir $rcfile $script $job]
}

proc ::lutrim::layout::magic {cell workdir rcfile script job} {
    set gds [file join $workdir $cell.gds]
    set lef [file join $workdir $cell.lef]
    file delete $gds $lef
    set log [file join $workdir $cell.magic.log]
    set here [pwd]
    cd $workdir
    try {
        run Magic $log [list env LUTRIM_LAYOUT=$job magic -dnull -noconsole -rcfile $rcfile $script]
    } finally {
        cd $here
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {error|unknown|cannot|couldn't|not found|no such} $line]} {
            error "layout: Magic reported '[string trim $line]', see $log"
        }
    }
    foreach path [list $gds $lef] {
        if {![file exists $path] || [file size $path] == 0} {
            error "layout: Magic wrote no [file tail $path], see $log"
        }
    }
    file delete $log
    return [list $gds $lef]
}

proc ::lutrim::layout::build {cell workdir} {
    set root $::lutrim::root
    if {[::lutrim::is_array $cell]} {
        return [build_array $cell $workdir]
    }
    if {![regexp {^(.+)_([^_]+)$} $cell -> base version]} {
        error "layout: cell $cell has no version suffix"
    }
    set script [file join $root layout $base.tcl]
    if {![file readable $script]} {
        error "layout: no Magic script $script"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set workdir [file normalize $workdir]
    # devices go in the cell's own folder, so that builds in parallel never share a file
    set folder [file join $workdir devices]
    file mkdir $workdir $folder

    set sizes [sizes $base $version]
    set devices [devices $sizes]
    set spec {}
    set names {}
    dict for {role device} $devices {
        if {[join $device " "] ni $spec} {
            lappend spec [join $device " "]
        }
        dict set names $role [lindex $device 0]
    }

    # device GDS from the kit PCells
    set log [file join $workdir $cell.klayout.log]
    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary
    # folder and deletes them after reading, so builds side by side each get a folder of their own.
    set scratch [file join $workdir scratch]
    file mkdir $scratch
    run KLayout $log [list env KLAYOUT_PATH=[file join $kit libs.tech klayout] PYTHONDONTWRITEBYTECODE=1 TMPDIR=$scratch \
        klayout -zz -r [file join $root layout devices.py] -rd out=$folder -rd devices=[join $spec {; }]]
    dict for {role name} $names {
        if {![file exists [file join $folder $name.gds]]} {
            error "layout: KLayout wrote no $name.gds, see $log"
        }
    }

    # cell in Magic
    set job [dict create root $root cell $cell version $version workdir $workdir \
        devices $folder names $names sizes $sizes]
    set views [magic $cell $workdir $rcfile $script $job]
    file delete [file join $workdir $cell.klayout.log]
    return $views
}
