# ---------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings for beryl_seq on sky130hd
# ---------------------------------------------------------------------------
# BERYL_ROOT is the project's root, set by beryl/flow.py.

export DESIGN_NAME     = beryl_seq
export DESIGN_NICKNAME = beryl_seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(BERYL_ROOT)/rtl/beryl_seq.sv
export SDC_FILE        = $(BERYL_ROOT)/flow/beryl_seq.sdc

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The kit's slowest Liberty is 1.28 V at -40 C, the fastest 1.95 V at -40 C.

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export SYNTH_ARGS        = -noabc

# One seed for placement and routing
export OR_SEED = 1
