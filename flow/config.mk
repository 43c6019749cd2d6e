# trim_cal on sky130hd

export DESIGN_NAME     = trim_cal
export DESIGN_NICKNAME = trim_cal
export PLATFORM        = sky130hd

PEGTRIM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(PEGTRIM_ROOT)/rtl/trim_cal.sv
export SDC_FILE           = $(PEGTRIM_ROOT)/flow/trim_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the period in picoseconds. The flow would otherwise scrape it from the
# create_clock line of the SDC, which holds a Tcl variable here.
export ABC_CLOCK_PERIOD_IN_PS = 500000
export ABC_AREA               = 1

# Stream out with the PDK's own cell layouts. The platform's copy differs in 11 cells, and
# its clkdlybuf4s15_1 fails licon.8a in Magic. The override is needed because the
# platform's config.mk is read after this file and sets GDS_FILES again.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# timing corners for repair
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree in POST_CTS_TCL instead (written by run.sh), once the SDC has been
# read again against the built tree. SDC_FILE is cleared by then, so the path goes under
# its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/post_cts.tcl
export TRIM_CAL_SDC           = $(SDC_FILE)
