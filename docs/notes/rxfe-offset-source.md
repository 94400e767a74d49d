# rxfe: the front end's offset depends on the line's DC source resistance

**Seen:** $RUNS/rxfe/op_ac.tpl (schematic, tt) gives OUTP - OUTN = 0 with LINE open at DC,
-7.3 mV with 1 kohm from LINE to ground, -77 mV with the PRBS bench's 50 ohm source and -157 mV with
LINE forced to 0 V (GRET = 0 in all). Divided by the gain of 5.1: 0, -1.4, -15 and -31 mV at the input.
The PRBS7 bench (source behind 50 ohm) shows the same shift as an eye centred below zero.

**Cause:** M1's bias current (about 0.49 mA) leaves its source into LINE and can only return to ground
through the termination and whatever the line's far end presents at DC. With the line open LINE sits
at I x RT = 31 mV; a low-resistance path at DC pulls LINE down and M1 then carries more current than
M2, whose source sits on the balance resistor RM (a copy of RT) at the same 31 mV. A current sink from
LINE cannot remove the current: LINE is at ground level, so there is no headroom below it.

**Fix / what is left:** RM = RT balances the branches for a high-impedance source; the GRS charge pump
looks like a source behind about 1/(f Cs), so in the lane the residue should be near the 1 kohm
figure (about -1.5 mV at the input). The offset is a function of the transmitter's DC output
resistance, so the slicer offset calibration must run with the transmitter in a state that presents
the same DC resistance as in mission (pumps running on a balanced pattern, or both pumps off, whichever
the transmitter's mission DC resistance resembles); a transmitter that clamps the line to ground while
idle would leave about 30 mV of input-referred offset uncorrected in mission.

**At the present sizes** (0.89 mA, cells/grs_rx_fe.md): M1's bias current is about 0.40 mA and LINE
sits at about 25 mV with the line open (the blocks bench's fitted lift fit_fe_lift_v: 25.2 / 23.3 /
27.4 mV at tt / ss / ff, $RUNS/blocks_C); the source-resistance figures above (1 kohm, 50 ohm, LINE at
0 V) are of the 1.10 mA schematic and were not rerun.
