# OpenROAD-flow-scripts configuration of the TSPC counter block, run from build/counter
COUNTER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LUTRIM_ROOT := $(abspath $(COUNTER_DIR)/../..)

export DESIGN_NAME = tspc_counter
export DESIGN_NICKNAME = counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(COUNTER_DIR)/tspc_counter.v
export SDC_FILE = $(COUNTER_DIR)/constraint.sdc

# the row cells as lutrim draws and characterises them
export ADDITIONAL_LEFS = $(LUTRIM_ROOT)/lef/tspc_dff_1.lef $(LUTRIM_ROOT)/lef/tspc_div2_1.lef
export ADDITIONAL_LIBS = $(LUTRIM_ROOT)/lib/lutrim_tspc_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(LUTRIM_ROOT)/lib/lutrim_tspc_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(LUTRIM_ROOT)/build/gds/tspc_dff_1.gds $(LUTRIM_ROOT)/build/gds/tspc_div2_1.gds

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.70
export TNS_END_PERCENT = 100

# fill cells only: the kit's decap cells are reported on this machine to break rule M1.b in
# the kit's DRC deck, which was not tried here
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1

# MC leaves from a flip-flop straight to the prescaler, which samples it one clock period later
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export CTS_ARGS = -buf_list sg13g2_buf_16 -root_buf sg13g2_buf_16 -repair_clock_nets

# a block of its own: straps without a ring, so the core needs no room for one
export PDN_TCL = $(COUNTER_DIR)/pdn.tcl
export CORE_MARGIN = 4
# repair_timing's rebuffering of the select nets made them slower in the flow's own timing
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
