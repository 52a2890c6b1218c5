# The decimator through the kit's stock OpenROAD flow (ihp-sg13g2), from flow/run.sh.
export DESIGN_NAME     = decimator
export DESIGN_NICKNAME = mimcol_decimator
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(MIMCOL_ROOT)/rtl/decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(MIMCOL_ROOT)/flow/constraint.sdc

# Both corners in the flow's own repairs (signoff help closing), with some hold margin.
export CORNERS         = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ihp-sg13g2: the power ring wants a core of 100 um or more, 20 um inside the die.
# About 6600 um2 of cells after synthesis: a 180 um core keeps them near 20% of it.
export DIE_AREA        = 0 0 220 220
export CORE_AREA       = 20 20 200 200
export PLACE_DENSITY   = 0.4

# ihp-sg13g2: the platform's tracks miss the cells' grid; 0.48 um in x and 0.42 um in y on
# Metal1 to Metal5, with a global-route layer adjustment of 0.3 (signoff help closing).
export MAKE_TRACKS     = $(MIMCOL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL   = $(MIMCOL_ROOT)/flow/fastroute.tcl

# ihp-sg13g2: Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells alone: decap cells break rule M1.b.
export USE_FILL        = 1
export OR_SEED         = 1
