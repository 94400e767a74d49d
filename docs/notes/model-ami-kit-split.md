# model/ami: the kit drew the driver's edge and swing in its AMI layer, not in its IBIS buffer

**Seen (measured).** The kit of f81c388 (its jiroa_tx.so, jiroa_rx.so and .ami files, built in a
worktree of that commit), on the package channel, PRBS7 of 600 bits, 32 samples a UI, noiseless
(a short script outside the repository; the fits of $RUNS/kit_C/spec/blocks/C, the runs of the kit now
committed):

- One impulse for every corner, as a simulator gives one (the model's channel at tt, per unit of
  stimulus, `jiroa_model impulse` x 2 drv_vs_v), through the kit at min / typ / max: pad eyes of
  239.1 / 211.4 / 193.8 mV, against the transistors' far-end swing (tx_swing) of 182.8 / 202.8 /
  187.8 mVpp at ss / tt / ff: the corners in the wrong order.
- Its transmitter on an impulse that a simulator builds from a buffer with an edge (the new jiroa.ibs's
  buffer at typ through channel/gen_touchstone.py's file, model/ami/ibis_channel.py), its parameters
  this run's fit: an RX eye of 980.9 mV, 0.9735 UI against the C++ model's 931.8 mV, 0.9740 UI (+5.27 %):
  GetWave drew the drive's edges again over the buffer's.
- Its README asked for the impulse "per 2 drv_vs_v volts of the driver's source EMF behind its source
  impedance", an impedance in no file of the kit; its `.ibs` V-T tables started at -71 / +91 mV (the
  gap before the drive), not at any I-V level, C_comp was 0 and the max column NA from 302 ps on.

**Cause.** The transmitter's AMI layer carried the whole driver (its levels +-drv_vs_v in units of its
own swing, both edges, the gap), so the impulse had to be the model's own, normalised to the model's
swing and with no edge; the `.ibs` buffer was a picture of the transistor waveform, gap included, that no
simulator could turn into that impulse. The standard's split (IBIS 7.2, Section 10) puts the levels,
the source impedance and the edge in the buffer, from which the simulator makes the impulse at each
corner, and in the AMI model only what the buffer is not.

**Fix.** jiroa_tx in jiroa.ibs is the buffer: the drive's I-V tables less the off state's clamp
current (now its own [GND Clamp], benches/blocks/drv_off.cir), C_comp of the pin with both drives off
(the same deck's .ac), V-T tables into 50 and 100 ohm from the tables' level of one drive to the
other's along the drive's faster edge as fitted, [Temperature Range]. jiroa_tx.so carries the rest
(Driver::split_drive_integral): the end of each drive, the gap at 0 V, the levels' asymmetry about it
(drv_asym, from the buffer's own levels). model/ami/README.md's recipe builds the impulse from a
Touchstone file and the `.ibs` (ibis_channel.py); tests/test_ami.py runs it as written: RX eyes
+3.43 / +2.28 / +0.39 % from the C++ model's at typ / min / max, far-end swings within 0.8 % of
tx_swing (model/ami/README.md, Figures). With the C++ model's own driver as the buffer, the split's
equations are within 0.32 % of the model's eye at every corner.
