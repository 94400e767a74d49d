# char: the model's pad eye was 19 % low: the pumps' hand-over gap was fitted as a flat level

**Seen.** On the parameters fitted at tt by the first characterisation (a Thevenin source of one UI
with linear edges, its levels the mean levels into 50 ohm), the model's eye at the receiver pad for the
lane's stimulus was 138.3 mV x 0.953 UI against the transistor lane's 170.8 mV x 0.952 UI
(`signoff sim signoff/jiroa.toml lane --corner tt`, its lane_pads.txt, and the blocks bench's
model_eye at the same corner). The pattern of the ISI agreed, the amplitude did not: at the sampling
point the ones averaged 128.1 mV (transistors) against 112.6 mV (model), the zeros -67.4 against
-47.5 mV, long runs of ones 140 against 123 mV. A 19 % error of height sits at the edge of the
specification's 20 % row.

**Measured** (tt, a development deck under $RUNS/, not kept: the driver grs_tx_drv on the bench
E/O of benches/blocks/drv_levels.cir in four copies, each with a 0 V ammeter between the driver and
its load; written: each load's pad voltage, the ammeter's current, and the far-end pads):
- Mean current over the runs (ones / zeros): 1.81 / -1.74 mA into 200 fF + 50 ohm; 1.68 / -1.74 mA into
  the package channel ending in grs_rx_fe; 1.76 / -1.73 mA into the channel ending in 50.2 ohm || 46 fF;
  1.79 / -1.73 mA into 200 fF + 54 ohm (the channel's DC load). The driver delivers no more charge
  into the channel than into the resistor (the ones 7 % less into the front end, whose lift of about
  31 mV sits on the line).
- The far end of the channel with grs_rx_fe: run means +118.9 / -55.4 mV, i.e. +87.2 / -87.1 mV about
  the 31.7 mV lift, where the first fit's source gives +90.4 / -86.6 mV at DC. In the lane's own pads
  (lane_pads.txt, v(rv) - v(gret)) the means over one UI of the inner bits of runs of four or more
  are +121.0 / -58.3 mV: the same. But at the eye's sampling point the long runs of ones read 140 mV.
- The line into 50 ohm falls almost to 0 V at every UI boundary (114 mV on the plateau of the ones, 2 mV
  at the bottom), also inside a run: between one pump's drive and the other's neither drives (the
  hand-over of cells/grs_predrv.md). The dip reaches the far end of the channel (5 dB at 2 GHz) as a
  ripple of about 35 mV peak to peak in a run of ones, and the eye samples its crest.
- The source rebuilt from the current and the voltage at the pad, e = v + R_out i with the fit's
  R_out = 608 ohm, is the same waveform within a few percent in the three loads (a plateau of about
  1.45 V, 0 V for about 100 ps at each boundary). Rebuilt in the channel its run means are about 3 % below
  those rebuilt at 50 ohm.
- Predriver timing: in the lane the victim is driven through ser8to2 and the aggressors by bench E and
  O as in drv_levels.cir; the near-end means over the inner bits of long runs are +140.5 / -79.2 mV
  (victim) and +142.1 / -82.3, +140.8 / -80.4 mV (aggressors): the serialiser's timing does not change
  the drive.

**Cause (measured).** The model's source carried each bit for the whole UI at the run's mean level,
79 % of the level while a pump drives at tt; the transistors' source drives at the full level for
about 400 ps and returns to 0 for about 100 ps at every boundary. The channel passes that 2 GHz dip
partly, and the eye, which samples between dips, sees about 18 % more than the mean. The driver's
non-Thevenin behaviour (342 / 1955 ohm for ones / zeros from the two loads) is not the cause: the
rebuilt source hardly moves with the load.

**Fix.** The model's Driver now drives each bit for `drv_width_s` (at most one UI) between its 50 %
points with a start edge `drv_edge_s` and an end edge `drv_edge_end_s`, and is 0 for the rest of the
UI (new keys in docs/interfaces.md, the model's reader and tests). The characterisation fits it where
the driver works: drv_levels.cir drives the package channel into grs_rx_fe, the source is rebuilt at
TV from its ammeter, its run means are held (so the channel's low frequencies carry the measured
level) and the delay, the width and both edges are fitted by least squares (benches/characterise.md).
A single edge for both ends left the model's height 2.1 / 3.5 % low at tt / ss (the drive starts in
about 90 ps and ends in about 40 ps); with both edges the model's pad eye is within 1 % of the
transistors' in height and width at tt, ss and ff (benches/characterise.md gives the figures and runs;
the transistors' eye there comes from the pad-eye check, `make padeye CORNER=...`, which gives the
lane's eye at tt within 0.1 mV).

Left: a drive has one shape for both polarities, while the zeros' drive starts later and more slowly
than the ones' (its 2 GHz ripple in a run is 0.48 of its mean against 0.45 for the ones, 17 degrees
earlier, at tt); the model's zeros at the sampling point sit 4 mV above the transistors' at tt.
