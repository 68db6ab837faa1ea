# ht_counter: stock OpenROAD flow configuration (sky130hd); HT_ROOT is the project's root (flow/run.sh)
export DESIGN_NAME     = ht_counter
export DESIGN_NICKNAME = ht_counter
export PLATFORM        = sky130hd

# slang: the counter's enum typedef and always_ff/always_latch
export VERILOG_FILES      = $(HT_ROOT)/rtl/ht_counter.sv $(HT_ROOT)/rtl/ht_clkgate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HT_ROOT)/flow/ht_counter.sdc

# both ends of the specification's supply and temperature: repair sees slow setup and fast hold
HT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HT_LIB)ss_100C_1v60.lib
export FAST_LIB_FILES = $(HT_LIB)ff_n40C_1v95.lib
# margins (ns) over the report's own extraction
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 280 cells: a small square, with room for hold buffers
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.65
