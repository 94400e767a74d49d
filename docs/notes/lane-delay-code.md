# The lane's fixed trim and delay codes

**What.** Until the logic exists, benches/jiroa_bench.py holds the codes that the offset and deskew
loops would find: both slicers' trim at code 0 (sign 0, magnitude 0: the DAC adds nothing) and the
delay cell at code 5 (DLY4..DLY0 = 00101).

**Why these.** Code 0 is the untrimmed slicer, so the lane shows what the front end and slicers do
without calibration. The delay code is the one fixed code that keeps the even sampling point closest
to the data bits' centres at all three corners, from the clock-path deck (benches/blocks/clock_path.cir,
runs $RUNS/clk/runs/clock_path_{tt,ss,ff}, schematic): with T(k) = (clock pad to CKD) - (data pad
to the data front end's output), and a bit's centre at T = 0 modulo 500 ps (cells/dly_cell.md), code 5
is off by +123.5 ps at tt, -23.1 ps at ss and -114.4 ps at ff; every other code is worse at its worst
corner (code 4: 131 ps, code 6: 142 ps, code 8: 179 ps at tt). The slicer's own aperture is not in
these figures. The codes that centre each corner alone are 25 (tt), 6 (ss) and 12 (ff): a fixed code
cannot centre all three, which is the deskew loop's job.

**What was run.** The lane at tt with code 5 and the two-phase delay cell
(`signoff sim signoff/jiroa.toml lane --corner tt`, run $RUNS/clk/lane_tt, schematic): 0 errors in
280 bits compared, eye at the receiver pad 170.7 mV and 0.9525 UI, energy 6.611 pJ/b, 4.5 CPU seconds a
simulated bit. The lane was not run at ss or ff with this code, and no sweep of the delay code on the
lane was run (about 25 CPU minutes a run).

**What is left.** The codes are not the trained ones: signoff/pending keeps `trained-codes` open
until the logic's loops, run on the model, set them.
