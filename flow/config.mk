# config.mk: the stock OpenROAD flow ($FLOW_HOME, ORFS) on jiroa_ctrl for sky130hd.
# Run by flow/run_flow.py (DESIGN_CONFIG); every path counts from this folder.
JIROA_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
JIROA_ROOT     := $(abspath $(JIROA_FLOW_DIR)/..)
export JIROA_FLOW_DIR

export DESIGN_NAME     = jiroa_ctrl
export DESIGN_NICKNAME = jiroa
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's slang front end (the default reader refuses the RTL's constructs)
# (the files of RTL_SRC in tb/logic.mk, the package first)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(JIROA_ROOT)/rtl/,jiroa_pkg.sv jiroa_prbs.sv jiroa_gearbox.sv jiroa_offset_cal.sv \
                         jiroa_deskew.sv jiroa_seq.sv jiroa_regs.sv jiroa_ctrl.sv)
export SDC_FILE  = $(JIROA_FLOW_DIR)/jiroa_ctrl.sdc
# the SDC again after the clock tree (post_cts.tcl), when SDC_FILE is no longer set
export JIROA_SDC = $(JIROA_FLOW_DIR)/jiroa_ctrl.sdc
# ABC maps for the tighter clock (clk_byte, 4 ns); ORFS would read the SDC's first period as ps
export ABC_CLOCK_PERIOD_IN_PS = 4000
# no adder map: the platform's made ripple chains of ha_4 that missed setup at the slow corner
export ADDER_MAP_FILE :=

# Repaired at the slow and the fast corner together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
# setup repaired 0.1 ns beyond zero: the routed parasitics and the antenna diodes added after the
# last repair cost up to 0.15 ns on the byte paths (docs/notes/flow-timing.md)
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Floorplan: 1,114 port bits (flow/io_pins.tcl: 384 on the bottom edge, 400 on the top, met2 two
# tracks apart, 0.92 um a pin; 272 on the left, 58 on the right, met3), so the die is 640 um square;
# the cells (about 0.14 mm2 after synthesis) fill about 37% of the core.
export DIE_AREA  = 0 0 640 640
export CORE_AREA = 10 10 630 630
export PLACE_DENSITY = 0.45
export IO_CONSTRAINTS = $(JIROA_FLOW_DIR)/io_pins.tcl

# Timing repair after the clock tree in POST_CTS_TCL (with the SDC read again, clocks propagated)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JIROA_FLOW_DIR)/post_cts.tcl

# conb_1 padding before each legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(JIROA_FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL  = $(JIROA_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL           = $(JIROA_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(JIROA_FLOW_DIR)/padding.tcl
