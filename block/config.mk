# ORFS design config of coshift_block (run by flow/block.py; work folders go
# under build/block/ through WORK_HOME, never into the repo).
# flow/block.py exports COSHIFT_LEF, COSHIFT_GDS, COSHIFT_MASTERS_CDL (kit
# stdcell CDL + our cells' CDL), COSHIFT_MASTERS (the cells of cells/ the
# design instantiates) and COSHIFT_VDDH_MASTERS (those with a VDDH supply pin,
# as `master pin` pairs, for block/*.tcl), and
# gives on make's command line every setting that block/spec decides: SDC_FILE
# (generated from block/spec), ABC_CLOCK_PERIOD_IN_PS, ABC_DRIVER_CELL,
# ABC_LOAD_IN_FF, CORNERS, ADDITIONAL_<CORNER>_LIBS and RCX_RULES.
BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = coshift_block
export DESIGN_NICKNAME = coshift_block
export VERILOG_FILES   = $(BLOCK_DIR)coshift_block.v

# Our cell library next to the kit's.
export ADDITIONAL_LEFS      = $(COSHIFT_LEF)
export ADDITIONAL_GDS       = $(COSHIFT_GDS)
export CDL_FILE             = $(COSHIFT_MASTERS_CDL)
# Our cells are instantiated by name; the resizer must never add one.
export DONT_USE_CELLS      += $(COSHIFT_MASTERS)

# Kit fill cells only, no decaps: fills hold no devices, so the layout and
# the routed netlist agree for LVS without them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Die with room for the three-net core ring (VDD, VSS, VDDH) of block/pdn.tcl
# and a core row wide enough for the flop|shifter chain (about 140 um).
export DIE_AREA  = 0 0 220 140
export CORE_AREA = 30.24 30.24 189.6 109.62
export PLACE_DENSITY = 0.35

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)pre_floorplan.tcl
export PDN_TCL           = $(BLOCK_DIR)pdn.tcl
export POST_PDN_TCL      = $(BLOCK_DIR)post_pdn.tcl

# Reproducible: fixed seed for the detailed router.
export OR_SEED = 1
