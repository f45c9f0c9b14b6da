# The OpenROAD-flow-scripts configuration of sar (rtl/sar.sv) on ihp-sg13g2.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.sh runs it in build/flow/.
# (Comments stand on their own lines: make keeps the blanks before a trailing one.)

FLOW_SRC     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SRC)/..)

export DESIGN_NAME     = sar
export DESIGN_NICKNAME = sar
export PLATFORM        = ihp-sg13g2

# typedef enum, logic and always_ff: read by the SystemVerilog front end
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc

# Timed at both ends of the kit: slow 1.08 V 125 C, fast 1.32 V -40 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: about 2,900 um2 of cells (30% of the core); the stock power ring wants a core of
# 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
# little logic in a large core: spread it, short of wasting wire
export PLACE_DENSITY = 0.40

# Clock tree: the kit's Liberty allows a fanout of 8, on clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold repaired with 100 ps to spare, so the fast corner stays positive after extraction
export HOLD_SLACK_MARGIN = 0.10

# Fill cells only: the decap cells break the deck's rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The detailed router's only seed, fixed
export OR_SEED = 42
