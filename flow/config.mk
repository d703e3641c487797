export PLATFORM    = asap7
export DESIGN_NAME = ctrl

# DESIGN FILES
# Paths count from this file, so the flow can be started from anywhere with DESIGN_CONFIG.
PROJECT_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(PROJECT_FLOW)))

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_FLOW)/ctrl.sdc
export IO_CONSTRAINTS     = $(PROJECT_FLOW)/pins.tcl

# CORNERS
# Synthesis maps to the slow libraries. Repair and reports see both ends at once.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
# A low utilisation leaves detailed routing fewer violations to clear in its first passes, which
# take most of the flow's CPU time.
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40

# TIMING REPAIR
# Margins in ps, the unit of the libraries
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10
