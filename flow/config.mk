# Deglitch counter on IHP SG13G2
export DESIGN_NAME = bor_deglitch
export DESIGN_NICKNAME = bor_deglitch
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/bor_deglitch.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The stock power grid sets the size: its ring needs about 17 um between core and die edge
# (PDN-0351), and its TopMetal1 straps need a core about 60 um wide (PDN-0185).
export DIE_AREA = 0 0 110 110
export CORE_AREA = 22 22 88 88

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export NUM_CORES = 2
export SKIP_LAST_GASP = 1
