# Hand-written: an SDC with the late derates only (the early side missing).
create_clock -name clk_word -period 8.0000 [get_ports {clk_word}]
set_timing_derate -late 1.0500
