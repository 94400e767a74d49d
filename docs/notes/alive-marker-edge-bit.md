# ALIVE timed out at ss on the extracted front end: the marker's edge bit at the reset delay code

**Seen (measured).** The lane bench at ss on the extracted front end (`signoff sim signoff/jiroa.toml
lane --corner ss`, $RUNS/xl/lane_ss_strict) stopped before its transient: "bit 7 trained with flags 8
on the model". The logic's report (train/report.txt) flags bits 1, 2, 3 and 7 of 16 "not alive"
(flag 8); the trace (train/trace.txt) shows ALIVE from word clock 8 to 265, its whole time-out
(TO_ALIVE 256), on the reset delay code 16. The same logic had trained every bit at ss on the
schematic's fit. The trained code at ss is 6 (best 5): code 16 is 11 codes, about 240 ps or 0.48 UI,
from it, at the edge of the model's eye (0.94 UI wide at ss). The extraction moved the fit a little:
the pad capacitance fe_cin from 50 to 84 fF, the output pole fe_pole from 2.91 to 2.50 GHz, the clock
path's delay 10 ps longer (model/params.txt of the two runs).

**Cause (measured in the unit bench, supposed in the model).** ALIVE aligns each bit on the marker
(16 ones, 16 zeros) by looking for 4 alternating words that are all-equal at one slip. A sampling
point at the edge of the eye decides the bit after each marker edge at random, while the bits inside
the runs, where the line has settled, are right; at the right slip a word then reads 16'hFFFE or
16'h7FFF about half the time, and four exact words in a row at one slip may not come within the
time-out. tb/unit_gearbox_tb.sv models this line (the bit after each edge from a fixed-seed
$urandom): the strict search left one of the two such bits unaligned after 100 words (a copy of the
bench with align_loose held low).

**Fix.** In ALIVE the search asks only that the 14 middle bits of each word be equal
(jiroa_gearbox align_loose, set by jiroa_seq in ALIVE). It remains a liveness test (a stuck line or
a frozen receiver never aligns; random decisions pass with 2^-13 a word, four words in a row), and
ALIGN, after deskew, aligns again strictly on the trained sampling point. On the same parameter
file the logic now trains all 16 bits with no flag (dly 6; $RUNS/alive_ss/report.txt), the unit
bench's loose search aligns both noisy bits within one bit of the clean slip and never a stuck line,
and the logic bench passes its 14 cases ($RUNS/logic/alive). No fixed code could serve: the trained
codes are 6, 25 and 15 at ss, tt and ff, so a code at the edge of the eye at one corner is
mid-range at another.
