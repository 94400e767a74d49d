# The lane's fixed trim and delay codes

**What.** Until the logic exists, benches/jiroa_bench.py holds the codes that the offset and deskew
loops would find: both slicers' trim at code 0 (sign 0, magnitude 0: the DAC adds nothing) and the
delay cell at code 8 (S3 high), the middle of its range.

**Why these.** Code 0 is the untrimmed slicer, so the lane shows what the front end and slicers do
without calibration. Code 8 leaves about half the delay cell's range either side for the deskew loop
to move the sampling point over corners. No sweep of the delay code on the lane was run: each lane
run costs about 20 minutes of one CPU, and the first run at tt with code 8 compared 280 bits with no
error (the run `signoff sim signoff/jiroa.toml lane --corner tt`, schematic).

**What is left.** The codes are not the trained ones: signoff/pending keeps `trained-codes` open
until the logic's loops, run on the model, set them.
