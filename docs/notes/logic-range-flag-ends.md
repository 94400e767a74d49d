# Logic: the offset search's range flag was lopsided at the two ends of the trim

**Seen.** rtl/jiroa_offset_cal.sv raised a slicer's range flag when u (the number of indices
-15..+15 whose count is above N/2) was 0 or 31. Against tb/unit_offset_tb.sv's model slicers, whose
trip index t is the first index that reads 0: a slicer with t = -15 kept -15 with the flag, one
with t = +15 kept +15 without it; t = -15 is u = 0, t = +15 is u = 30. So of the two slicers that
end on an end code of the trim, only the one at the low end was flagged (read from the RTL and the
unit bench's known answers, which asked for exactly that: "at -15 or below it keeps -15 with the
flag, above +15 it keeps +15 with the flag").

**Cause.** The search cannot tell a slicer whose first passing index is -15 from one beyond -15
(there is no index below -15 to try), so u = 0 must raise the flag; at the high end it can tell
t = +15 (u = 30) from t > +15 (u = 31), and only u = 31 raised it. The flag then meant two
different things at the two ends.

**Fix.** The flag marks a kept end code, the same rule at both ends: u = 0, u = 30 or u = 31
(`u[k] == '0 || u[k] >= 2^TW - 2`), so t = -15 and t = +15 are both flagged, as is a slicer beyond
either end, and t = -14..+14 are not. The search's length and its codes are unchanged. The unit
bench's known answers: trips -4, 7, 0, 13, -13, 3 inside (no flag); -16, -20, 16, 30 beyond
(flagged, kept -15, -15, +15, +15); -15 and +15 exactly (flagged), -14 and +14 (not). Measured:
`vvp -n build/tb/unit_offset_tb.vvp` 30 checks, 0 failures; a scratch copy with the former rule
(not kept; /tmp run of tb/run_logic.py, scratch F) fails the "ends" known answer (README of tb/,
"Registers left out of reset: what was tried", lists the scratch runs). docs/datasheet.md already
described the flag as raised "when the search ends at -15 or +15". The planted fault
tests/faults/logic_trim_sign.patch was regenerated for the moved lines (its header kept).
