# ======================================================================================================================
# flow/config.mk: kedra_timing through the kit's stock ihp-sg13g2 flow
# ======================================================================================================================
# Read by `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>` (flow/run.sh); every output goes to WORK_HOME.
# Make keeps the blanks before a '#' in a value, so each reason stands on the line above its setting.

# ---- design ----------------------------------------------------------------------------------------------------------
# this folder and the project's root, wherever the clone lies
KEDRA_FLOW                := $(abspath $(dir $(DESIGN_CONFIG)))
KEDRA_ROOT                := $(abspath $(KEDRA_FLOW)/..)
export DESIGN_NAME        = kedra_timing
export DESIGN_NICKNAME    = kedra_timing
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(KEDRA_ROOT)/rtl/kedra_timing.sv
export SDC_FILE           = $(KEDRA_FLOW)/constraint.sdc
# SystemVerilog (casts, always_ff) read whole by Yosys's built-in slang
export SYNTH_HDL_FRONTEND = slang

# ---- corners: the flow repairs at slow and fast alike ----------------------------------------------------------------
# one corner alone would leave the other unrepaired
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan -------------------------------------------------------------------------------------------------------
# the kit's power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
# a few dozen cells: keep them together in the middle
export PLACE_DENSITY      = 0.60

# ---- clock tree ------------------------------------------------------------------------------------------------------
# Every clock net here is short (a 100 um core) with 1 to 13 sinks behind its own clock gate: a buffer on a net that
# toggles at 20.48 MHz costs about 1 uW (the whole budget is 2), so CTS gets the smallest buffer, no latency
# balancing through the gates (delay buffers), no dummy loads, and clusters and spacing large enough to leave a
# short net as it is; CTS builds a tree only for ck_p, the once-a-period clock of 13 flip-flops (a buffer there costs
# nothing); the clocks of 1 or 2 flip-flops and gclk's 9 gate inputs are left as routed nets; STA checks the result
# with the propagated clocks and repair_timing fixes hold all the same
export CTS_ARGS           = -clk_nets ck_p -no_insertion_delay -dont_use_dummy_load -sink_clustering_size 30 \
                            -distance_between_buffers 1000 -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1

# ---- repair margins --------------------------------------------------------------------------------------------------
# ns of hold kept at the fast corner against the final extraction
export HOLD_SLACK_MARGIN  = 0.1
# 48.8 ns leaves setup far from binding
export SETUP_SLACK_MARGIN = 0.0
# repair every failing end point, not the worst few
export TNS_END_PERCENT    = 100

# ---- fill and routing ------------------------------------------------------------------------------------------------
# filler only: decap cells break KLayout's rule M1.b
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
# metal density is the chip's top level's care
export USE_FILL           = 0
# the detailed router's only seed, fixed
export OR_SEED            = 1

# ---- machine ---------------------------------------------------------------------------------------------------------
# a shared machine: two threads at most
export NUM_CORES          = 2
