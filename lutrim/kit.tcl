namespace eval ::lutrim::kit {
    variable name ihp-sg13g2
    variable path {}

    # files the layout step reads from each kit
    variable needs {
        ihp-sg13g2 {
            libs.tech/magic/ihp-sg13g2.tech
            libs.tech/magic/ihp-sg13g2.magicrc
            libs.tech/klayout/python/sg13g2_pycell_lib
        }
    }
    variable tools {magic klayout}
}

proc ::lutrim::kit::known {} {
    variable needs
    return [dict keys $needs]
}

proc ::lutrim::kit::choose {kit} {
    variable name
    if {$kit ni [known]} {
        ::lutrim::fail "unknown kit $kit (known: [join [known] {, }])"
    }
    set name $kit
}

proc ::lutrim::kit::check {} {
    variable name
    variable path
    variable needs
    variable tools

    if {![info exists ::env(PDK_ROOT)] || [string trim $::env(PDK_ROOT)] eq ""} {
        ::lutrim::fail "PDK_ROOT is not set, so kit $name cannot be found"
    }
    set folder [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $folder]} {
        ::lutrim::fail "kit $name not found at $folder (PDK_ROOT=$::env(PDK_ROOT))"
    }
    foreach file [dict get $needs $name] {
        if {![file exists [file join $folder $file]]} {
            ::lutrim::fail "kit $name at $folder has no $file"
        }
    }
    ::lutrim::need_tools $tools

    # the shell may name another kit in PDK, and the kit's .spiceinit reads it
    set ::env(PDK) $name
    set path $folder
    return $path
}
