# Logic: the deskew cannot measure the codes per UI where each bit shows one closure

**Built.** The deskew (rtl/jiroa_deskew.sv) now sweeps all 16 bits at once and places each bit in
the middle of its passing window. A window cut by an end of the range is completed by U, the codes
per UI: the window that begins at a bit's early edge E ends one UI after the late edge L before it,
so its middle is (L + E + U) / 2, or (L + E - U) / 2 for the window before. The loop measures U as
the distance between two early edges, or two late edges, of one bit (the eye repeats every UI).

**Seen (model, measured).** On the blocks bench's fits of these sources at tt, ss and ff
($RUNS/train/base_blocks_C/spec/blocks/C/model/params.txt; the bus run of those folders did not
run, the logic bench was being rebuilt) every one of the 16 bits shows one late edge, a closure of
1..4 failing codes and one early edge, mid-range: no bit shows a pair, so no U is measured at any
corner. Pass maps of each bit from the model's bathtub at code 16 (BER below 1e-4 at the instant of
each code, the eye taken as UI-periodic; a hand script, not kept):

| corner | codes per UI (fit) | range (UI) | closure (first failing codes) | largest margin at 1e-12, worst bit |
|---|---|---|---|---|
| tt | 26.96 | 1.15 | 7..11 | 0.416 UI |
| ss | 23.92 | 1.30 | 13..17 | 0.397 UI |
| ff | 29.27 | 1.06 | 21..25 | 0.425 UI |

A pair would need an edge within the range's overhang past one UI (31 - U codes: 4, 7 and 2 codes)
of its start; the closures lie mid-range at every corner, and the bits' skews (20 ps rms) move them
by about one code.

**Cause (measured on the model, and argued).** Every feature of the received data, whatever the
pattern, repeats with the UI: the transmitter places its edges on a grid of whole UIs, the two slicers
of a bit sample one UI apart and share the delay code, and the checkers are self-synchronising. So a
sweep over a range that holds one closure and no second one carries no information on the UI's
length in codes: no pattern the logic has (zeros, the marker, PRBS7, PRBS31) can measure it there,
and the placement of a cut eye must assume U. The error of the middle is half the error of U. At ss
the best code's margin is only 0.017 UI above the 0.38 UI target (one code is 0.042 UI), so U must be
known within about 0.8 codes at ss, within 1.9 at tt and 2.6 at ff: no one value does (23.9 at ss and
29.3 at ff are 5.4 codes apart).

**What the logic does.** A measured U stands whenever a bit shows a pair (at least U_MIN = 21 codes
apart, so that dead codes at the range's end, which fail like a late edge, give no false UI; the ss
fit of commit 2a4240d had codes 30 and 31 dead). Otherwise the wall the bit does not show is placed
with U_LO = 24 codes per UI for an unseen late wall (the window after the closure) and U_HI = 27 for
an unseen early wall (the window before it). These are chosen on the three fits (tuned, not
measured by the loop): 24 is the ss corner's codes per UI, 27 the tt corner's; a larger U_HI gives
ff more margin (0.42 UI with 29) but puts the hand-written tt file's eye (25.6 codes per UI) two
codes early, outside the logic bench's one-step check against the model's best. Halves round up.
With the defaults, each bit judged over 64 words at each code (DSK_WORDS; 32 left the passing run's
late edge one code wide of the 1e-12 window at ss: 0.366 UI, 96 gave 0.374), on the fits' bus run
with 64,000 mission bits (the same logic and model as the blocks bench, run by a hand script):

| corner | timing_margin_ui | at | training_word_clocks | model_bus_errors |
|---|---|---|---|---|
| tt | 0.393 | bit 1, code 22 | 3,625 | 0 |
| ss | 0.377 | bit 2, code 27 | 3,628 | 0 |
| ff | 0.395 | bit 6, code 10 | 3,626 | 0 |

The blocks bench on these sources (`signoff sim signoff/jiroa.toml blocks --corner C --out
$RUNS/train/blocks_C`, schematic with 10^6 mission bits a bit) gives the same: timing_margin 0.3932 /
0.3774 / 0.3948 UI, training_time 3,625 / 3,628 / 3,626 word clocks, model_bus_errors 0 at tt / ss /
ff, every blocks row met. ss misses the 0.38 UI target by 0.003 UI. Moving the unseen late wall's U
to 23.5 codes (half codes) turns it round: 0.373 / 0.395 / 0.395 (hand script, 64,000 bits): the
tt and ss corners' late walls cannot both be placed from one assumed U. Other choices tried on the
same fits: one value of U for both walls
(31: 0.317 / 0.217 / 0.399 at tt / ss / ff; 27: 0.392 / 0.304 / 0.391; 26: 0.405 / 0.317 / 0.379;
26 with halves down: 0.393 / 0.353 / 0.391).

**The one-buffer delay cell.** Its range (322..361 ps) is less than one UI: no bit can ever show a
pair, so with that cell the placement rests on U_LO and U_HI alone; they would have to be set for it
(about 41..48 codes per UI from its steps of 10.4..12.2 ps). It was not tried here.

**What would measure U.** A delay range of at least one UI plus the widest closure-to-edge distance
(about 2 UI with the closures mid-range), or a reference delay of known length in codes (a replica
delay line locked to the clock). Neither is in the cells.

**Later.** U_LO and U_HI, chosen on these fits, are gone: where no bit shows a pair the deskew now
takes U in the middle of bounds it sees (a bit's longest passing and failing runs below, the usable
range above), and dead codes end the range instead of acting as walls
(docs/notes/logic-deskew-perturbed-sets.md, rtl/jiroa_deskew.sv).
