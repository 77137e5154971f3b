# Horvek logic (horvek_ctrl) through the stock ORFS flow on asap7; HORVEK_ROOT is set by flow/run.sh
export PLATFORM           = asap7
export DESIGN_NAME        = horvek_ctrl
export DESIGN_NICKNAME    = horvek

export VERILOG_FILES      = $(sort $(wildcard $(HORVEK_ROOT)/rtl/*.sv))
export SDC_FILE           = $(HORVEK_ROOT)/flow/horvek_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The platform's default corner is the fast one, so synthesis is pointed at the slow libraries
# and repair sees both corners at once.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# The stages' metric reports are not read, and each took CPU in every stage.
export SKIP_REPORT_METRICS = 1
