# The routed counter at one corner, for openroad -exit -no_init. The caller sets
# LUTRIM_CORNER (tt or ss) and LUTRIM_ROOT, the project's root.
set root $::env(LUTRIM_ROOT)
set corner $::env(LUTRIM_CORNER)
set results [file join $root build counter flow results ihp-sg13g2 counter base]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

switch -- $corner {
    tt {
        set libraries [list [file join $kit sg13g2_stdcell_typ_1p20V_25C.lib] \
            [file join $root lib lutrim_tspc_typ_1p20V_25C.lib]]
    }
    ss {
        set libraries [list [file join $kit sg13g2_stdcell_slow_1p08V_125C.lib] \
            [file join $root lib lutrim_tspc_slow_1p08V_125C.lib]]
    }
    default {
        error "no Liberty for corner $corner"
    }
}

foreach library $libraries {
    read_liberty $library
}
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]

# the clock at its design period at this corner, driven with the ramp of the ngspice runs
create_clock -name prescaler -period $::env(LUTRIM_PERIOD) [get_ports CLK]
set_clock_uncertainty 0 [get_clocks prescaler]
set_propagated_clock [get_clocks prescaler]
set_input_transition $::env(LUTRIM_CLOCK_SLEW) [get_ports CLK]
