source [file join [file dirname [info script]] load.tcl]
read_spef [file join $results 6_final.spef]

write_sdf -digits 4 $::env(LUTRIM_SDF)
report_clock_min_period
