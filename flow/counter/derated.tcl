source [file join [file dirname [info script]] load.tcl]
read_sdf $::env(LUTRIM_SDF)

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -fields {slew cap input_pin net} -digits 4
report_clock_min_period
