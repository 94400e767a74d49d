# jiroa_ctrl.sdc: timing constraints of the slice's logic (rtl/jiroa_ctrl.sv) for the stock
# OpenROAD flow (flow/config.mk) and for the per-corner timing (flow/sta_corner.tcl).
# Units: ns and pF (the sky130_fd_sc_hd Liberty files).
#
# Read twice in the flow: before the clock tree with ideal clocks, and after it (POST_CTS_TCL and the
# per-corner timing) with ::clock_tree_built set to 1, when the clocks are propagated.

set period_word 8.0   ;# clk_word, 125 MHz: the word clock (specification: 16 bits a word at 2 Gb/s)
set period_byte 4.0   ;# clk_byte, 250 MHz: twice the word clock (8-bit bytes to the serialisers)

# ---- clocks: two clocks of one source, related. Phase: rising edges together at 0 (clk_byte's
# every other rising edge is clk_word's rising edge; both at 50% duty). They are timed against each
# other (no clock groups): the word-to-byte crossings have 4 ns, from a word edge to the byte edge in
# the middle of the word clock (rtl/README.md, Clocks).
create_clock -name clk_word -period $period_word -waveform [list 0 [expr {$period_word / 2}]] [get_ports clk_word]
create_clock -name clk_byte -period $period_byte -waveform [list 0 [expr {$period_byte / 2}]] [get_ports clk_byte]

# Uncertainty within each clock: the source's cycle-to-cycle jitter (0.1 ns assumed for setup, 0.05
# ns kept for hold against the tree's own variation).
set_clock_uncertainty -setup 0.10 [get_clocks {clk_word clk_byte}]
set_clock_uncertainty -hold  0.05 [get_clocks {clk_word clk_byte}]
# Between the clocks: the jitter plus the misalignment of the two clocks' rising edges at the block's
# pins (their divider and buffers outside the block; 0.1 ns assumed), both ways.
set_clock_uncertainty -from [get_clocks clk_word] -to [get_clocks clk_byte] -setup 0.20
set_clock_uncertainty -from [get_clocks clk_byte] -to [get_clocks clk_word] -setup 0.20
set_clock_uncertainty -from [get_clocks clk_word] -to [get_clocks clk_byte] -hold  0.10
set_clock_uncertainty -from [get_clocks clk_byte] -to [get_clocks clk_word] -hold  0.10

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- on-chip variation: 5% early and late on cell and net delays
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---- ports: drivers and loads (a buffer of the neighbouring logic drives each input; each output
# sees one input of the next block and a short wire)
set clk_ports [get_ports {clk_word clk_byte}]
set in_ports  [list]
foreach p [all_inputs] {
  if {[lsearch -exact {clk_word clk_byte} [get_full_name $p]] < 0} { lappend in_ports $p }
}
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $in_ports
set_load 0.01 [all_outputs]

# ---- asynchronous inputs (each given a zero input delay on clk_word only so that the timer sees
# the port; the exceptions below say how it is judged)
# rst_n: asserted asynchronously (it clears every flop at once) and released through a two-flop
# synchroniser in each clock domain (rst_w_q, rst_b_q in jiroa_ctrl); the port's path to those flops'
# clear pins has no clock to be timed against, so it is a false path. The synchronised resets (flop
# to flop) are timed: recovery and removal at every register.
set_input_delay -clock clk_word 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
# slicer_q: each slicer's latest decision, from the analog front end with no clock of this block;
# two flops on clk_word synchronise it (sq_m, sq_s). No hold check (a decision may change at any
# time); a setup bound of half a word clock (4 ns, clock latency ignored) keeps the port-to-
# synchroniser wires short and the 32 decisions within 4 ns of each other, well inside the two word
# clocks of the synchroniser that the offset loop's settle (CAL_SETTLE + 1 word clocks) covers.
set_input_delay -clock clk_word 0.0 [get_ports {slicer_q[*]}]
set_max_delay -ignore_clock_latency -from [get_ports {slicer_q[*]}] 4.0
set_false_path -hold -from [get_ports {slicer_q[*]}]

# ---- synchronous IO budgets (the delay outside the block), counted from the mean clock arrival
# at the block's registers: the registers on the other side of each port sit on the same clock,
# whose tree outside is balanced with this block's leaves. Before the tree is built (ideal clocks)
# that arrival is 0. After it, each clock's budgets take as -reference_pin the register clock pin
# whose arrival (the middle of its early and late arrival) is nearest the mean over the clock's
# register clock pins: the timer then uses that pin's own arrival at each corner, early or late as
# each check needs. (A number measured in the flow's session, which holds the slow and the fast
# corner together, would mix them: the mean of a slow late and a fast early arrival.)
proc jiroa_reference_pin {clock} {
  set pins {}
  set sum 0.0
  foreach pin [all_registers -clock_pins -clock [get_clocks $clock]] {
    set early [get_property $pin arrival_min_rise]
    set late  [get_property $pin arrival_max_rise]
    if {![string is double -strict $early] || ![string is double -strict $late]} { continue }
    set mid [expr {($early + $late) / 2.0}]
    lappend pins [list $pin $mid]
    set sum [expr {$sum + $mid}]
  }
  if {[llength $pins] == 0} { error "jiroa_reference_pin: no register clock pin of $clock has an arrival" }
  set mean [expr {$sum / [llength $pins]}]
  set best [lindex $pins 0]
  foreach p $pins {
    if {abs([lindex $p 1] - $mean) < abs([lindex $best 1] - $mean)} { set best $p }
  }
  puts [format "jiroa_ctrl.sdc: %s: mean arrival %.3f ns over %d registers; reference pin %s (%.3f ns)" \
          $clock $mean [llength $pins] [get_full_name [lindex $best 0]] [lindex $best 1]]
  return [lindex $best 0]
}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set ref_word [list -reference_pin [jiroa_reference_pin clk_word]]
  set ref_byte [list -reference_pin [jiroa_reference_pin clk_byte]]
} else {
  set ref_word {}
  set ref_byte {}
}

# APB3 and the user's word interface: the SoC's registers on clk_word on the other side (the APB
# bridge and the user's logic drive from registers and take into registers); 30% of the word clock
# outside (2.4 ns: a register's clock-to-out or setup and a few hundred um of wire at the slow
# corner), 70% inside. Hold: 0.1 ns at least from outside, nothing asked outside for outputs.
set apb_in  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set user_in [get_ports {tx_word[*]}]
set word_in [concat $apb_in $user_in]
set word_out [get_ports {prdata[*] pready rx_word[*] rx_valid[*] tx_ready status[*] irq tx_idle trim_e[*] trim_o[*] dly[*]}]
set_input_delay  -clock clk_word {*}$ref_word -max [expr {0.3 * $period_word}] $word_in
set_input_delay  -clock clk_word {*}$ref_word -min 0.1 $word_in
set_output_delay -clock clk_word {*}$ref_word -max [expr {0.3 * $period_word}] $word_out
set_output_delay -clock clk_word {*}$ref_word -min 0.0 $word_out
# The serialisers and deserialisers beside the block, on clk_byte: 25% of the byte clock outside
# (1.0 ns: their register's setup or clock-to-out and the short wire), hold 0.1 ns from outside.
set byte_in  [get_ports {rx_byte[*]}]
set byte_out [get_ports {tx_byte[*]}]
set_input_delay  -clock clk_byte {*}$ref_byte -max [expr {0.25 * $period_byte}] $byte_in
set_input_delay  -clock clk_byte {*}$ref_byte -min 0.1 $byte_in
set_output_delay -clock clk_byte {*}$ref_byte -max [expr {0.25 * $period_byte}] $byte_out
set_output_delay -clock clk_byte {*}$ref_byte -min 0.0 $byte_out
