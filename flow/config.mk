export DESIGN_NAME = dr_seq
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/dr_seq.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# The flow would read the SDC's period in ns as ps
export ABC_CLOCK_PERIOD_IN_PS = 2000

# CORNERS
# Both slow Liberty files are repaired against, because some cells are slower at -40 C.
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# CELLS
# Synthesis maps against the typical Liberty, where two to four pfets in series cost little. At
# ss, 1.60 V and -40 C these families take 0.6 to 1.9 ns at 5 fF (or4_2 1.87 ns and or2_1 0.58 ns
# against nand2_1's 0.15 ns), and the set flops 1.0 to 1.2 ns from clock to Q, so they are kept
# out, as are the adder cells that the adder map would bring in. Each name is a whole family
# stem: a2111 alone would match no cell.
SLOW_FAMILIES = or2 or2b or3 or3b or4 or4b or4bb nor4 nor4b nor4bb a2111o a2111oi a211o a221o \
                a222oi a311o a311oi o311a o311ai o31a o32a o41a o41ai maj3 mux2 mux4 fa ha xor3 \
                xnor3 dfstp dfsbp
export DONT_USE_CELLS = $(foreach family,$(SLOW_FAMILIES),sky130_fd_sc_hd__$(family)_*)
export ADDER_MAP_FILE :=

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# REPAIR
# The port delays count from the registers' mean clock arrival, which exists only once the tree
# is built, so timing is repaired after CTS by post_cts.tcl with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export DR_SEQ_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
