# DESIGN
KAHLEVEL_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KAHLEVEL_ROOT := $(patsubst %/,%,$(dir $(KAHLEVEL_FLOW)))

export PLATFORM = asap7
export DESIGN_NAME = kahlevel_logic
export DESIGN_NICKNAME = kahlevel_logic
export VERILOG_FILES = $(sort $(wildcard $(KAHLEVEL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KAHLEVEL_FLOW)/kahlevel_logic.sdc

# The slice is built on LVT devices, and the lane's stand-in flip-flops are the LVT ones.
export ASAP7_USE_VT = LVT

# CORNERS
# Synthesis maps at the slow corner, and every repair sees both corners.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# CELLS
# The multi-input AND-OR and OR-AND cells hold most of the detailed router's first-pass
# violations on M2, so synthesis and repair leave them out. The platform sets its own list
# after this file, so this one is an override and repeats the platform's patterns.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
    AO221* AO222* AO32* AO33* OA211* OA22* OA221* OA222* OA3* OR5* AOI221* AOI222* OAI221* OAI222*

# FLOORPLAN
# Two sites of padding beside each cell in global placement (one in detailed placement)
# ease pin access on M2, which took most of the global router's time without them.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# REPORTS
# No bench reads the flow's metric reports, which time the design again at every step.
export SKIP_REPORT_METRICS = 1

# TIMING REPAIR
# The margins cover the difference between the global router's parasitics and the
# final extraction.
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN = 15

# Timing repair after the clock tree runs in the hook, with the SDC read again so that
# the port delays and derates apply to the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KAHLEVEL_FLOW)/post_cts.tcl
export KAHLEVEL_SDC = $(SDC_FILE)
