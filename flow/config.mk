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

# Cells with four transistors in series in one network left out of synthesis (ABC) and of the repairs
# (the platform adds its own list to this one): or4, nor4, o41a/ai, o2111a/ai, a41o/oi, a2111o/oi and
# their inverted-input forms. At ss_100C_1v60 they were the slowest steps of the routed logic's worst
# paths (or4_1 1.15..1.48 ns, or4b_2 1.63 ns, nor4_4 1.44 ns a cell) and ABC, which maps at the typical
# corner, chose them freely; without them it builds the same functions from two- and three-input cells
# (docs/notes/flow-seq-room.md)
export DONT_USE_CELLS = $(addprefix sky130_fd_sc_hd__, \
    or4_1 or4_2 or4_4 or4b_1 or4b_2 or4b_4 or4bb_1 or4bb_2 or4bb_4 \
    nor4_1 nor4_2 nor4_4 nor4b_1 nor4b_2 nor4b_4 nor4bb_1 nor4bb_2 nor4bb_4 \
    o41a_1 o41a_2 o41a_4 o41ai_1 o41ai_2 o41ai_4 o2111a_1 o2111a_2 o2111a_4 o2111ai_1 o2111ai_2 o2111ai_4 \
    a41o_1 a41o_2 a41o_4 a41oi_1 a41oi_2 a41oi_4 a2111o_1 a2111o_2 a2111o_4 \
    a2111oi_0 a2111oi_1 a2111oi_2 a2111oi_4)

# OpenMP's idle threads sleep at once instead of spinning first (libgomp's default, OMP_WAIT_POLICY
# unset, lets each idle thread spin and yield before it sleeps, and that counts as CPU time). The
# global placement's step alone from the same 3_2_place_iop.odb, 4 threads, beside the same load: 273
# CPU-s with PASSIVE against 492 without, 198 s of wall time against 215, the same 3_3_place_gp.odb
# (sha1 e74b6a96, equal to run N's). docs/notes/ci-time-flow-route.md gives the whole flow's runs.
export OMP_WAIT_POLICY = PASSIVE

# Repaired at the slow and the fast corner together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
# setup repaired 0.4 ns beyond zero, after the clock tree and after the global route: the route moves
# a repaired path by -0.2 to +0.3 ns from the repair's estimate (the routed parasitics, the antenna
# diodes added after the last repair; docs/notes/flow-gearbox-align.md), which ate a 0.1 ns margin
# whole; with 0.4 the same logic routed at +0.67 ns against +0.35 (docs/notes/flow-seq-room.md)
export SETUP_SLACK_MARGIN = 0.4
export TNS_END_PERCENT    = 100

# Floorplan: 1,114 port bits (flow/io_pins.tcl: 384 on the bottom edge, 400 on the top, met2; 272
# on the left, 58 on the right, met3), so the die is 640 um square; the cells (about 0.14 mm2 after
# synthesis) fill about 37% of the core.
export DIE_AREA  = 0 0 640 640
export CORE_AREA = 10 10 630 630
export PLACE_DENSITY = 0.45
# Pins at least 3 tracks apart (1.38 um on met2, 2.04 um on met3; the placer's default is 2): with
# each bit's group in its own sixteenth of the edge (io_pins.tcl) the pins spread over the edges
# instead of packing into one end of them (docs/notes/ci-time-flow-route.md)
export PLACE_PINS_ARGS = -min_distance 3 -min_distance_in_tracks
export IO_CONSTRAINTS = $(JIROA_FLOW_DIR)/io_pins.tcl
# Port buffers (buffer_ports, global placement): the platform's port buffer, buf_4. Left to itself
# buffer_ports took sky130_fd_sc_hd__clkdlybuf4s15_1, a clock delay buffer of 0.65..0.92 ns at
# ss_100C_1v60, for all 443 inputs and 668 outputs; the hold repair then added its own delay cells
# behind it on rx_byte, whose bytes go to a byte-domain and a word-domain flop on one net, and the
# byte-domain flop kept 0.09 ns of setup slack (docs/notes/flow-gearbox-align.md)
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# No static IR-drop analysis in the final report (the platform's default runs one on VDD and VSS):
# no figure of the bench reads it, and no power or IR analysis of the routed logic is claimed
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Timing repair after the clock tree in POST_CTS_TCL (with the SDC read again, clocks propagated)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JIROA_FLOW_DIR)/post_cts.tcl

# conb_1 padding before each legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(JIROA_FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL  = $(JIROA_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL           = $(JIROA_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(JIROA_FLOW_DIR)/grt_pre.tcl

# Global route (grt_pre.tcl, sourced before it): the padding above, the routing layers' capacities
# derated so that met1 and met2 carry less of the route, and pin access left to the detailed route
# alone. After it (grt_post.tcl): antennas repaired with diodes only and a 20% margin on the ratios,
# in place of the flow's own jumpers and diodes (SKIP_ANTENNA_REPAIR), so that the detailed route
# finds few (7 nets against 35) and routes the design a second time once, not twice.
# docs/notes/ci-time-flow-route.md gives each one's effect.
export POST_GLOBAL_ROUTE_TCL = $(JIROA_FLOW_DIR)/grt_post.tcl
export SKIP_ANTENNA_REPAIR   = 1

# Detailed route: the flow's own arguments (64 iterations at most, a DRC report every 5) and one
# access point a pin at least instead of the router's 3. The router analyses every pin's access
# before each of its runs (the first and each after an antenna repair), 9 CPU-min each with 3 points
# a pin, 1.5 CPU-min with 1, and its first passes take half the CPU with fewer points to try; the
# route still ends with 0 violations (docs/notes/ci-time-flow-route.md).
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -min_access_points 1
