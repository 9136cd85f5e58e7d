# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the sequencer
# ----------------------------------------------------------------------------

# SEQUENCER_HOME is the project's root, set by flow.sh.

# Design
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SEQUENCER_HOME)/rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_HOME)/logic/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners, repaired together
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# Liberty's fanout limit of 8 holds for the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 30

# The platform's tracks miss the cells' grid, so they are laid on it here.
export MAKE_TRACKS        = $(SEQUENCER_HOME)/logic/make_tracks.tcl
export FASTROUTE_TCL      = $(SEQUENCER_HOME)/logic/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
