# model: the driver's fitted switch resistance came out negative

**Seen.** The first blocks runs on the pump of CS 0.64 pF stopped in the driver's fit at every corner:
"the driver's output resistance 532.1 ohm is below the pumps' own 1/(f Cs) = 775.9 ohm" at tt (558 against
689 ohm at ss, 676 against 881 ohm at ff), so drv_rsw_ohm = R_out − 1/(f·CS) would have been −244 / −131 /
−205 ohm, which the model's reader refuses (a first run of $RUNS/pump/blocks_C, overwritten since;
the transmitter's schematics, the front end's extraction). With drv_f_hz at 1 GHz, the rate of one pump, 1/(f·CS) was 1552 ohm at tt and the residual
even more negative.

**Cause (measured, then reasoned).** R_out was the output resistance of the mean levels into 50 and
100 ohm. Into a resistor the line returns to ground between drives, so a pump that dumps most of CS
delivers about the same charge whatever the load: the levels grow nearly as the load does, and only the
dump's time constant ((R + switches)·CS) makes the charge fall as R grows. That is a charge source, not
a source behind 1/(f·CS) + RS, and the two-load figure says nothing about the switches. The previous,
saturated pump hid it: its R_out (608 ohm) lay above 1/(f·CS) = 333 ohm by chance of its current.

**Fix.** drv_f_hz is 2 GHz, the rate at which the two pumps' drives reach the line (Turner et al.,
Section VI.A: f is the switching frequency of the output), and drv_rsw_ohm is measured where the switches
work (benches/characterise.py switch_resistance): in the middle of pump A's drives into the package
channel, the voltage across CS less the pad's, over the pad's current: 212 / 363 / 135 ohm at tt / ss / ff
against the switches' triode resistance at full gate drive, 142..159 / 190..219 / 121..130 ohm
(cells/grs_pump.md). The model's source is rebuilt behind Zs = 1/(f·CS) + drv_rsw_ohm at the channel's
pad, so it carries the measured current there; the two-load R_out is printed as a check
(char_drv_r_out_ohm). tests/test_characterise.py checks switch_resistance on known answers of both
polarities in both orders, a current of the wrong sign, missing drives and too few samples.
