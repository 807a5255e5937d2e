# ORFS configuration of gilda_logic on asap7
export PLATFORM         = asap7
export DESIGN_NAME      = gilda_logic
export DESIGN_NICKNAME  = gilda_logic

export GILDA_ROOT      ?= $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES    = $(addprefix $(GILDA_ROOT)/,$(shell cat $(GILDA_ROOT)/rtl/files.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE         = $(GILDA_ROOT)/flow/constraint.sdc
export GILDA_SDC        = $(GILDA_ROOT)/flow/constraint.sdc

# synthesis at the slow corner, repair and reports at both
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# The tree is built before the generated clock's latency is known, so timing is repaired after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(GILDA_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 0

export OR_SEED          = 1
export SKIP_LAST_GASP   = 1
# report_power crashes inside report_metrics at global route
export SKIP_REPORT_METRICS = 1
