# MERTIA trim logic on ihp-sg13g2

export DESIGN_NAME = mertia_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MERTIA_ROOT)/rtl/mertia_trim.sv
export SDC_FILE = $(MERTIA_ROOT)/flow/constraint.sdc

# Give ABC the 20 kHz period, which the platform cannot read from this SDC
export ABC_CLOCK_PERIOD_IN_PS = 50000000

# Floorplan
# The logic needs far less than this core, but the platform's power ring needs 100 um.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Tracks on the cells' grid, and a lighter layer adjustment, shorten routing.
export MAKE_TRACKS = $(MERTIA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(MERTIA_ROOT)/flow/fastroute.tcl

# Fill without decaps, which the platform's list would add.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
