# fusmir_ctrl through OpenROAD-flow-scripts' stock flow, platform ihp-sg13g2 (flow/run.sh calls
# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk with WORK_HOME in its output folder).
# Settings follow `signoff help closing` (sections "Every kit" and "ihp-sg13g2").
FUSMIR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = fusmir_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FUSMIR_FLOW)/../rtl/fusmir_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FUSMIR_FLOW)/constraint.sdc

# Time and repair at both of the kit's corners: slow 1.08 V 125 C, fast 1.32 V -40 C (the platform's
# SLOW_LIB_FILES and FAST_LIB_FILES; no macros). A little hold margin, as the closing notes advise.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan: a 100 um core (the platform's PDN ring on TopMetal1/2 sits 4.5 um outside the core and its
# straps are 75.6 um apart: a smaller core leaves no room for them), and the platform's 17.5 um margin for the
# ring. Four to eight cells in it: the block's area is set by the ring, not by the logic.
export DIE_AREA      = 0 0 135 135
export CORE_AREA     = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.35

# The cells' grid: 0.48 um site width in x, 0.42 um (a ninth of the 3.78 um row) in y, on Metal1 to
# Metal5; routing layer adjustment 0.3 (closing notes: the platform's tracks miss the cells' grid).
export MAKE_TRACKS   = $(FUSMIR_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(FUSMIR_FLOW)/fastroute.tcl

# Fill without decap cells (closing notes); the flow places fill before detailed routing is reported.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Antenna repair after detailed routing too (diodes are sg13g2_antennanp; flow/v2spice.py keeps any that
# the router adds, as they load the net).
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# Fixed seed for the detailed router; the other steps are deterministic.
export OR_SEED = 42

# No timing-driven global placement: its rebuffering stops on the 2 pF output ("RSZ-2008 buffering pin
# wire5/X: wire step options empty", OpenROAD 26Q2). The block is a few cells; repair_design and
# repair_timing after placement size the drivers.
export GPL_TIMING_DRIVEN = 0
