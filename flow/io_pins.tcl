# io_pins.tcl: pin placement of jiroa_ctrl (the flow's IO_CONSTRAINTS, read before place_pins).
# Bottom edge (met2): the analog side, each bit's serialiser, deserialiser, slicers, trims and delay
# cell. Top edge (met2): the user's words. Left edge (met3): clocks, reset, APB, status.
# Within an edge the pin placer orders the pins to shorten the wires (groups of a whole bus in
# bit order do not fit between the power stripes' blockages on one layer).
proc jiroa_bus {name width} {
  set names [list]
  for {set i 0} {$i < $width} {incr i} { lappend names "${name}\[$i\]" }
  return $names
}
set_io_pin_constraint -region bottom:* \
  -pin_names [concat [jiroa_bus tx_byte 128] [jiroa_bus rx_byte 128]]
set_io_pin_constraint -region bottom:* \
  -pin_names [concat [jiroa_bus slicer_q 32] [jiroa_bus trim_e 80] [jiroa_bus trim_o 80] [jiroa_bus dly 80]]
set_io_pin_constraint -region top:* -pin_names [jiroa_bus tx_word 256]
set_io_pin_constraint -region top:* \
  -pin_names [concat [jiroa_bus rx_word 256] [jiroa_bus rx_valid 16] tx_ready]
set_io_pin_constraint -region left:* \
  -pin_names [concat clk_word clk_byte rst_n psel penable pwrite [jiroa_bus paddr 8] [jiroa_bus pwdata 16] \
              [jiroa_bus prdata 16] pready [jiroa_bus status 8] irq tx_idle]
