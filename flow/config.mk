export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = sky130hd

LOGIC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_ROOT)/flow/rx_logic.sdc
export LOGIC_SDC = $(SDC_FILE)

# SYNTHESIS
# The kit's full-adder cells are slow at the slow corner, so arithmetic is left to abc.
export ADDER_MAP_FILE :=

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOGIC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LOGIC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(LOGIC_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# One site of padding each side gives the router room to reach met1 pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PRE_FLOORPLAN_TCL = $(LOGIC_ROOT)/flow/pre_floorplan.tcl

# ROUTING
# The detailed router stops after a fixed count of iterations, so that a route that does not
# converge ends with its violations counted.
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20

# TIMING REPAIR
# Repair after the tree is done in POST_CTS_TCL, once the SDC has been read again
# and the port delays follow the built tree.
export HOLD_SLACK_MARGIN = 0.1
# The setup margin covers what the routed wires take from the clk250 hold loops of the demux words
# after the repair (note "Demux word setup after the frequency check").
export SETUP_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl

# With both corners in one session the repair after global routing chases a miss on the word
# clock crossing that one corner alone does not show, so it is skipped.
export SKIP_INCREMENTAL_REPAIR = 1

# REPORTS
# The stage metrics are not read by the bench, which times the design itself.
export SKIP_REPORT_METRICS = 1

# Nor are the IR drop of the rails and the final images, which took three quarters of the final
# report's CPU time. Empty supply lists skip the analysis, and the hook ends the step before the
# images.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export POST_FINAL_REPORT_TCL = $(LOGIC_ROOT)/flow/post_final_report.tcl
