# The lane's sampling margin fell at tt and ss when the deskew moved to the middle of the window

**Seen (measured).** With the deskew placing each bit in the middle of its passing window
(rtl/jiroa_deskew.sv; docs/notes/logic-deskew-ui-measure.md), the CI run of these sources gives the
lane's sampling margin as 0.340 / 0.348 / 0.438 UI at tt / ss / ff (row at least 0.3: met), against
0.448 / 0.422 / 0.378 UI with the earlier rule of constants in codes (the lanes of the previous
sources, $RUNS/v/lane_C: 14 codes after an early edge or 8 before a late one). The trained delay code of bit 7 moved
from 24 to 21 at tt, 30 to 27 at ss and 14 to 10 at ff. Early / late margins of the even slicer,
from its clock edge (CKD), in ps:

| corner | before: early / late | now: early / late | the model now, same code and stimulus |
|---|---|---|---|
| tt | 224 / 251 | 170 / 306 | 188 / 289 |
| ss | 237 / 227 | 174 / 290 | 193 / 273 |
| ff | 286 / 194 | 219 / 263 | 236 / 248 |

The model's timing margin at 1e-12 (the blocks bench's stretch row, from the trained instant) rose
from 0.331 / 0.214 / 0.261 UI to 0.394 / 0.379 / 0.394 UI in the same CI run.

**Cause (supposed, not measured apart).** The two figures refer to different instants. The deskew
centres the model's decision instant, the clock edge plus the slicer's aperture delay (slc_aperture_s
of the fits: 31 / 45 / 23 ps at tt / ss / ff), in the 1e-12 window of the model's bathtub, whose
early wall sits later than the noiseless eye's (the eye opens slowly after its early edge with the
channel's post-cursor tail). The lane's row measures from the clock edge on the front end's output
with no noise: an instant centred for the decision sits early there, and its early side is the
shorter one at every corner now, where the late side was at ss and ff before.

**Fix.** None in these sources: the row is met at every corner, and the rule follows the
specification's centring on the timing window at 1e-12. Moving the rule's instant by the aperture
delay, or centring on the noiseless eye at the clock pin, was not tried.
