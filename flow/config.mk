export DESIGN_NAME = column_ctrl
export PLATFORM    = sky130hd

# SOURCES
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/column_ctrl.sv
export VERILOG_TOP_PARAMS = COLUMNS 4
export SDC_FILE           = $(DESIGN_DIR)/column_ctrl.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The kit's full and half adders cost about 1 ns of setup slack at the slow corner, so the counters are
# mapped to plain gates.
export ADDER_MAP_FILE :=

# CORNERS
# The flow repairs one corner unless it is given both: setup at the slow one, hold at the fast one.
export LIBERTY_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN, PLACEMENT AND ROUTING
# A spread placement and less met1 for the global router leave the detailed router fewer shorts to clear.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.45

# A met4 power stripe can fall on the core's edge and reach 0.8 um past it, where the pins on met3 start
# 0.8 um inside the die: 3 um between core and die keeps the two clear, whatever the die's size.
export CORE_MARGIN      = 3
export FASTROUTE_TCL    = $(DESIGN_DIR)/fastroute.tcl

# TIMING REPAIR
# Hold is repaired to 0.1 ns, since the final extraction differs from the estimate that the repair uses.
export HOLD_SLACK_MARGIN = 0.1
