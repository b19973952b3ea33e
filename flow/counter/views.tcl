# schematic and abstract of the routed counter for signoff's block cell, from the final database
read_db $::env(COUNTER_ODB)

set masters [list $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl \
    $::env(LUTRIM_ROOT)/cells/tspc_dff_1.cdl $::env(LUTRIM_ROOT)/cells/tspc_div2_1.cdl]
write_cdl -masters $masters $::env(COUNTER_CDL)
write_abstract_lef $::env(COUNTER_LEF)

# say where the schematic comes from, because it is never edited by hand
set channel [open $::env(COUNTER_CDL) r]
set text [read $channel]
close $channel
set channel [open $::env(COUNTER_CDL) w]
puts $channel "* tspc_counter written by make counter (flow/counter/views.tcl, OpenROAD write_cdl) from build/counter/6_final.odb"
puts $channel "* with the kit's sg13g2_stdcell.cdl, cells/tspc_dff_1.cdl and cells/tspc_div2_1.cdl; do not edit"
puts -nonewline $channel $text
close $channel
