# Controller on asap7

export PLATFORM    = asap7
export DESIGN_NAME = deskew_ctrl

DESKEW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# Read the SystemVerilog with Yosys's own slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(DESKEW_ROOT)/rtl/deskew_ctrl.sv
export SDC_FILE           = $(DESKEW_ROOT)/flow/constraint.sdc

# Synthesise at the slow corner, then repair and time at slow and fast, since the platform's default is fast alone
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.70

# Repair hold with 10 ps to spare, because the flow repairs on estimated wires and signs off on extracted ones
export HOLD_SLACK_MARGIN = 10

export OR_SEED = 1
