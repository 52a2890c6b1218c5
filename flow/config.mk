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

# One column strip: 31.68 um wide (66 Metal2 tracks), 0.32 um to the next strip at the
# 32 um pitch; 62 sites of 0.48 um, 0.96 um to each side; one row spare at top and bottom.
# 70 rows, cells at 90 % of the core and Metal2 at 80 %: 67 rows did not route.
export DIE_AREA        = 0 0 31.68 272.16
export CORE_AREA       = 0.96 3.78 30.72 268.38
export PLACE_DENSITY   = 0.96

# No ring: rails and two TopMetal1 straps (flow/pdn_strip.tcl).
export PDN_TCL         = $(MIMCOL_ROOT)/flow/pdn_strip.tcl

# Inputs at the top edge, outputs at the bottom (flow/pins.tcl), on Metal2 and Metal4.
export IO_CONSTRAINTS  = $(MIMCOL_ROOT)/flow/pins.tcl
export IO_PLACER_V     = Metal2 Metal4
export PLACE_PINS_ARGS = -min_distance 2 -min_distance_in_tracks -corner_avoidance 1.0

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
