# des2to8 bench: stream timed to the wrong CK edge when CK starts high

**Seen.** The start-up variant of the des2to8 bench (`$RUNS/dig/tb_des2to8_hi.tpl`, CK
starting high) failed at tt: three of four copies gave a byte order that matched no run of the
stream (1 or 2 errors in 40 bits).

**Cause.** A bench error, not the block: the E and O sources were still timed for a CK that starts
low (rising edges at 0.5 + k ns), while this CK's rising edges are at 1.0 + k ns. So E changed
650 or 950 ps after CK rose instead of 150 or 450 ps; 950 ps leaves no setup time before the next
sampling edge.

**Fix.** The generator (`gen_tb_des.py hi`) shifts the stream by half a period when CK starts high.
