# Flomant controller on sky130hd

export DESIGN_NAME = flomant_ctrl
export DESIGN_NICKNAME = flomant_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOMANT_ROOT)/rtl/flomant_clkgate.sv $(FLOMANT_ROOT)/rtl/flomant_ctrl.sv
export SDC_FILE = $(FLOMANT_ROOT)/flow/flomant_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Small buffers, because the controller's leakage counts in the power-down
# current and 1 MHz leaves wide margins. Only the inputs are buffered, since
# each output is a register that drives one switch driver.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Timing corners nearest the product's 1.62 to 1.98 V and 0 to 70 C
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Repair timing after the tree with the propagated clock, from the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOMANT_ROOT)/flow/post_cts.tcl
export FLOMANT_SDC = $(FLOMANT_ROOT)/flow/flomant_ctrl.sdc

export OR_SEED = 1
export NUM_CORES = 2
