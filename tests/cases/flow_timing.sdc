###############################################################################
# Hand-written in the form of OpenSTA's write_sdc (flow/sta_corner.tcl), for tests/test_flow_bench.py:
# clk_byte first (so the first -period is not clk_word's), the late derate split by kind with the
# net derate the smaller (1.06 cell, 1.05 net), the early one given once for every kind (0.93).
###############################################################################
current_design jiroa_ctrl
create_clock -name clk_byte -period 4.0000 [get_ports {clk_byte}]
create_clock -name clk_word -period 8.0000 [get_ports {clk_word}]
set_propagated_clock [get_clocks {clk_byte}]
set_timing_derate -early 0.9300
set_timing_derate -cell_delay -late 1.0600
set_timing_derate -net_delay -late 1.0500
