# io_pins.tcl: pin placement of jiroa_ctrl (the flow's IO_CONSTRAINTS, read before place_pins).
# The two 4 ns paths of each bit stay near their pins: the transmit word register to tx_byte, and
# rx_byte to the receive registers. So each bit's transmit ports (its tx_word word and its tx_byte
# byte, to the serialiser) sit together on the bottom edge, and its receive ports (rx_byte from the
# deserialiser, its rx_word word and rx_valid) together on the top edge (met2), bit 0 to bit 15 in
# order along each edge. Left edge (met3): the slow analog codes and decisions (slicer_q, trim_e,
# trim_o: 32 + 2 x 112 = 256 pins, 522 um at place_pins' 2.04 um on met3). Right edge (met3): clocks,
# reset, APB, status and the delay codes dly (59 + 80 pins): with the 7-bit trim the left edge could
# not hold dly as well (336 pins need 685 um of its 600 um).
# Each bit's group (24 or 25 pins) keeps its pins in the listed order; a whole bus in one group does
# not fit between the power stripes' blockages on one layer.
#
# Spread over the edges: each bit's group has its own 37.5 um sixteenth of the bottom and of the top
# edge (20 um to 620 um), and each side's pins may take that side from 20 um to 620 um. With the
# region `*` the placer packed all 384 bottom pins into 367 um at 0.92 um (252..619 um) and the
# top and left pins likewise into one end of their edges, which drew the cells of all bits into
# those corners; place_pins' minimum distance of 3 tracks (PLACE_PINS_ARGS in config.mk: 1.38 um on
# met2, 2.04 um on met3) then fills each bit's sixteenth (24 or 25 pins in 33..35 um).
# docs/notes/ci-time-flow-route.md: the detailed route's first pass left 11,940 violations with this
# placement against 13,423 with the packed one, the rest of the flow unchanged.
proc jiroa_bits {name first count} {
  set names [list]
  for {set i $first} {$i < $first + $count} {incr i} { lappend names "${name}\[$i\]" }
  return $names
}
# the edges' span for pins (um): 20 um in from each corner of the 640 um die
set jiroa_lo 20.0
set jiroa_hi 620.0
set jiroa_bit_span [expr {($jiroa_hi - $jiroa_lo) / 16.0}]
for {set k 0} {$k < 16} {incr k} {
  set lo [expr {$jiroa_lo + $jiroa_bit_span * $k}]
  set hi [expr {$lo + $jiroa_bit_span}]
  set_io_pin_constraint -region bottom:$lo-$hi -group -order \
    -pin_names [concat [jiroa_bits tx_word [expr {16 * $k}] 16] [jiroa_bits tx_byte [expr {8 * $k}] 8]]
  set_io_pin_constraint -region top:$lo-$hi -group -order \
    -pin_names [concat [jiroa_bits rx_byte [expr {8 * $k}] 8] [jiroa_bits rx_word [expr {16 * $k}] 16] \
                  [jiroa_bits rx_valid $k 1]]
}
set_io_pin_constraint -region left:$jiroa_lo-$jiroa_hi \
  -pin_names [concat [jiroa_bits slicer_q 0 32] [jiroa_bits trim_e 0 112] [jiroa_bits trim_o 0 112]]
set_io_pin_constraint -region right:$jiroa_lo-$jiroa_hi \
  -pin_names [concat clk_word clk_byte rst_n psel penable pwrite [jiroa_bits paddr 0 8] [jiroa_bits pwdata 0 16] \
              [jiroa_bits prdata 0 16] pready [jiroa_bits status 0 8] irq tx_idle tx_ready [jiroa_bits dly 0 80]]
