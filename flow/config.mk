# Rastim logic in the kit's stock OpenROAD flow

export DESIGN_NAME     = rastim_logic
export DESIGN_NICKNAME = rastim_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RASTIM_ROOT)/rtl/rastim_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RASTIM_ROOT)/flow/rastim_logic.sdc

# Repair at both Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Leave the adders to the flow's own mapping
# The generic ABC pass of yosys synth turns them into slower chains (0.4 ns more at the slow corner here).
export SYNTH_ARGS = -noabc

# Place the power ring 20 um inside the die, around a core of over 100 um
export DIE_AREA  = 0 0 200 200
export CORE_AREA = 20 20 180 180

# Keep the clock trees within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Build trees for CK and BOTH only
# The lap counters take TAP12 straight, because a tree on it delays the counters that the mid
# capture reads eleven stages later (0.1 ns more at the fast corner).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -clk_nets {ck both}

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Route on tracks that match the cells' grid
# The platform's own tracks miss it, and routing then takes about three times as long.
export MAKE_TRACKS   = $(RASTIM_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(RASTIM_ROOT)/flow/fastroute.tcl

# Repair setup by sizing and swapping, without rebuffering the lap counters
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap
