# Logic: the offset time-out's first default was shorter than a full search

**Seen.** Not in a run: counting the offset loop's states while writing rtl/README.md gave at most
2 × 31 × (CAL_SETTLE + 2 + CAL_N) + 2 = 4,590 word clocks with the defaults (8, 64), when both slicer
searches run the whole trim range, against a TO_OFFSET default of 4,096. No case of the bench timed out: in the longest, range_o, only
the odd search runs the whole range (about 3,200 word clocks by the same count).

**Cause (supposed from the count above, not measured in a run).** The default was set before the
even and odd searches were made to run one after the other.

**Fix.** TO_OFFSET resets to 8,192. The register check `reg_to_offset_reset` reads it.
