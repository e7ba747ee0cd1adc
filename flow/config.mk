# NOTAR logic (rtl/, top notar_core) through the stock OpenROAD flow for ASAP7
# (OpenROAD-flow-scripts in $FLOW_HOME). flow/run.py runs it with this file as DESIGN_CONFIG and
# every output under its work folder (WORK_HOME); nothing is written to $FLOW_HOME or the tree.
NOTAR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NOTAR_ROOT     := $(patsubst %/,%,$(dir $(NOTAR_FLOW_DIR)))

export PLATFORM            = asap7
export DESIGN_NAME         = notar_core
export DESIGN_NICKNAME     = notar_core
export VERILOG_FILES       = $(sort $(wildcard $(NOTAR_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(NOTAR_FLOW_DIR)/notar_core.sdc
# the SDC by a name of our own too, for the timing script that reads the routed layout
export NOTAR_SDC           = $(NOTAR_FLOW_DIR)/notar_core.sdc

# Synthesis at the slow corner (the platform's default is the fast one); ABC aims at the word clock.
export CORNER              = WC
export ABC_CLOCK_PERIOD_IN_PS = 1600
# Placement, repair and routing see both corners: slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C).
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# Floorplan and placement: a square core at 40 % utilisation; placement density 5 % above its
# lower bound (PLACE_DENSITY_LB_ADDON), so that the cells spread over the whole core.
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 1
export PLACE_DENSITY_LB_ADDON = 0.05

# Timing repair: 20 ps of hold margin beyond the SDC; no last-gasp pass (the logic meets the
# 1.6 ns clock with room, and each extra pass costs CPU time).
export HOLD_SLACK_MARGIN   = 20
export SKIP_LAST_GASP      = 1

# Reports the bench does not read: the stages' timing summaries (the bench times the routed layout
# itself, flow/sta.tcl) and the final IR-drop analysis (no row asks for it). Both cost CPU time.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
