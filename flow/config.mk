# The logic (nsk_logic) through the kit's stock OpenROAD flow on ASAP7. flow/run.sh passes this file as
# DESIGN_CONFIG and keeps every result and log under the bench's run folder.
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM    = asap7
export DESIGN_NAME = nsk_logic
export DESIGN_NICKNAME = nsk_logic

# The RTL is SystemVerilog with a package and package imports, which yosys's own read_verilog does not take.
# This flow's synthesis step reads it with slang (SYNTH_HDL_FRONTEND = slang: yosys's read_slang, built into
# this machine's yosys), all files in one compilation with the package first, so the stock flow synthesises
# the RTL itself and no converted netlist stands between them.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/nsk_pkg.sv \
                       $(filter-out $(ROOT_DIR)/rtl/nsk_pkg.sv,$(sort $(wildcard $(ROOT_DIR)/rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/nsk_logic.sdc

# Synthesis maps to the slow library; the flow then repairs and times the slow and fast corners together.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Hold repaired 20 ps beyond zero, so that the bench's one-corner sessions, which see a little less clock
# skew than the flow's two-corner one, still find hold met.
export HOLD_SLACK_MARGIN = 20

# Timing repair after the clock tree runs in POST_CTS_TCL, with the SDC read again once the tree is built so
# that the port budgets count from the tree's latency. SDC_FILE is unset by then: the path goes by a name of
# this flow's own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export NSK_LOGIC_SDC = $(SDC_FILE)

# Floorplan: a small square block, loosely placed so that the router finishes clean
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.55

# Fixed seed for the detailed router
export OR_SEED = 7
