# The logic of the slice (rtl/)

Synthesisable SystemVerilog, one module a file; each file's header gives its ports and protocol.
Names and ports follow `../shared/spec/blocks.md` (with the 5-bit delay code), codes and loops
`docs/interfaces.md`. The bench and the reset test are in `tb/` (tb/README.md).

    make rtl-lint   Verilator --lint-only -Wall, Icarus iverilog -g2012, Yosys read_slang + synth -top
                    jiroa_ctrl with no latch; any warning fails. `make test` runs it.

## Modules

| module | file | what it is |
|---|---|---|
| `jiroa_pkg` | jiroa_pkg.sv | package: the sequencer's states and failure codes, the trim width (TRIM_W), the transmit pattern select, the register addresses, the CTRL bits and the registers' reset values; the RTL, the Verilator bench and the reset test import it (one copy) |
| `jiroa_ctrl` | jiroa_ctrl.sv | top: reset synchronisers, slicer read-back synchroniser, the blocks below, the transmit pattern multiplexer |
| `jiroa_seq` | jiroa_seq.sv | bring-up sequencer with a time-out on every wait |
| `jiroa_prbs` | jiroa_prbs.sv | one PRBS7/PRBS31 generator (16 phases, one a bit), 16 self-synchronising checkers, saturating error counters, lock detectors |
| `jiroa_offset_cal` | jiroa_offset_cal.sv | offset loop: successive-approximation trim search (7 trials a slicer) of the 16 even slicers together, then the 16 odd ones |
| `jiroa_deskew` | jiroa_deskew.sv | delay loop: one sweep of the 32 codes on all 16 bits at once, each bit's passing codes and the dead codes kept; the codes per UI measured from a pair of edges, else bounded; each bit placed in the middle of its timing window, modulo one UI |
| `jiroa_regs` | jiroa_regs.sv | APB3 register block; holds every bit's trim and delay codes |
| `jiroa_gearbox` | jiroa_gearbox.sv | 16 bits at 125 MHz to and from 8 bits at 250 MHz, per-bit word alignment (slip) on the training marker |

## Top ports (`jiroa_ctrl`)

Bit k of a flattened vector sits at `[W*k+W-1 : W*k]`.

| port | dir | width | clock | meaning |
|---|---|---|---|---|
| `clk_word` | in | 1 | | 125 MHz word clock; also the APB clock |
| `clk_byte` | in | 1 | | 250 MHz byte clock, rising edges aligned with clk_word's |
| `rst_n` | in | 1 | async | reset, active low; asserted at once, released through two flops in each domain |
| `psel penable pwrite paddr[7:0] pwdata[15:0]` | in | | clk_word | APB3 |
| `prdata[15:0] pready` | out | | clk_word | APB3; one wait state on a write, two on a read (pready 0 in the first access clock, and in a read's second), pready registered |
| `tx_byte` | out | 16×8 | clk_byte | to each serialiser, D0 first; registered |
| `rx_byte` | in | 16×8 | clk_byte | from each deserialiser, Q0 the first bit received |
| `slicer_q` | in | 16×2 | async | `{odd, even}` latest decision of each bit's slicers; two flops on clk_word |
| `trim_e`, `trim_o` | out | 16×7 | clk_word | slicer trim codes of TRIM_W = 7 bits (TRIM6 sign: 1 = trip point up; TRIM5..0 magnitude); registered. blocks.md writes [4:0] (the 5-bit trim of before); the width follows the slicer's DAC (docs/interfaces.md) |
| `dly` | out | 16×5 | clk_word | delay codes, 0 = least delay; registered |
| `tx_idle` | out | 1 | clk_word | every data transmitter idle; the forwarded clock's driver keeps sending (its IDLE low): offset calibration running |
| `status[7:0]` | out | 8 | clk_word | `{busy, failed, trained, irq, state[3:0]}` |
| `irq` | out | 1 | clk_word | registered OR of `EVENTS & IRQ_EN` |
| `tx_word` | in | 16×16 | clk_word | the user's word of each bit, bit 0 first on the line, taken every word clock while tx_ready; held for the whole word clock and taken at its end into the gearbox's transmit word register, whose low byte goes out on tx_byte at the next byte edge (4 ns later) and its high byte at the word edge after (8 ns later) |
| `tx_ready` | out | 1 | clk_word | trained and in mission with user data |
| `rx_word` | out | 16×16 | clk_word | each bit's received word, aligned to the transmitter's words (the window's flops through the slip multiplexer into a register, `w_q`: one word clock after the window) |
| `rx_valid` | out | 16 | clk_word | that bit takes part (below: alive, deskewed, aligned, no error in either bring-up PRBS check) and the state is MISSION |

The user interface is a stream: the line carries one word per word clock per bit and there is no
framing on it, so there is no tx_valid (an idle word would have nothing to mark it) and no rx_ready
(the receiver cannot be stalled). tx_ready and rx_valid say when the stream is the user's.

**The rx_valid rule.** `rx_valid[k] = (state == MISSION) & PART[k] & ALIGNED[k]`. PART (0x3A) is the
set of bits that take part: set to the bits found in ALIVE, less the bits that deskew flagged when
DESKEW ends, less the bits whose error counter is not zero at the end of CHECK7 and at the end of
CHECK31 (those bits also set PRBS_FAIL and event 6). So a bit with an error in either bring-up PRBS
check never becomes valid in this bring-up, and the others go on; when no bit is left the
sequencer ends in FAIL (failure code 7 or 8) and never reaches MISSION with rx_valid all zero. In
MISSION the logic has no framing to check the user's words against, so rx_valid does not change
there: errors in MISSION with mis_prbs are counted in ERRk for the user to read, and they do not
drop rx_valid. rx_valid falls with the state (a start, an abort, a reset).

## Clocks

Two clocks from one source: clk_byte = 2 × clk_word, rising edges together (phase 0: every other
rising edge of clk_byte is a rising edge of clk_word). The only paths between them are in
`jiroa_gearbox`: word-domain flops into byte-domain flops (each bit's transmit word register →
tx_byte; the word-clock toggle → each bit's byte-phase flop) and byte-domain flops and `rx_byte` into
word-domain flops. A word-clock toggle `wt` sampled at every byte edge marks the byte edge in the
middle of a word clock (`mid = wt ^ wt_b`), where the low byte of the word is sent and the received
byte is kept; the next byte edge is a word edge. Each bit's byte-phase flop `ph_b` loads `~mid` at
every byte edge (mid alternates), so the byte multiplexer of each bit is driven by a byte-domain flop
with a fan-out of 8. The flow (flow/README.md) times the two clocks as related (same source, 8 ns and
4 ns, flow/jiroa_ctrl.sdc): the tightest crossing is 4 ns, from a word edge to the middle byte edge,
and only flop-to-multiplexer-to-flop paths cross it. `slicer_q` is the only asynchronous data input
(two-flop synchroniser; the loop waits `CAL_SETTLE` word clocks after each code change, which covers
it); `rst_n` is asserted asynchronously and released through two flops in each domain.

**Registers added for timing, and their latency.** Four registers sit where the stock flow on
sky130hd at the slow corner needed them (docs/notes/flow-timing.md, docs/notes/flow-seq-room.md);
each adds one word clock (8 ns) where it sits, and nothing in the lane depends on it:
- the transmit word register (`jiroa_gearbox`, `txw_q`): from `tx_word` (or the marker, PRBS or zero
  word chosen by the sequencer's state) to the line one word clock more. The marker search and the
  ALIVE/ALIGN alignment take up any whole-word delay (the marker's edges are the transmitter's word
  boundaries wherever they fall in time), the self-synchronising checkers need no phase, and every
  wait of the sequencer has a time-out far longer than a word (TO_LOCK 64 words, LOCK_WORDS 8). User
  data in MISSION reaches `rx_word` one word clock later.
- the PRBS checkers' error flag (`jiroa_prbs`, `err_any` registered; `cnt_en` delayed with it, so a
  counter counts the windows of the clocks in which `cnt_en` was high): locks, counts and the deskew
  loop see each window's flag one word clock after the window. The deskew loop's settle
  (DSK_SETTLE + 1 word clocks after a code change) ends one word earlier in the data it judges;
  the receive path it covers, with room, is measured under Deskew below. Against the bench before the
  registers, some trim and delay codes moved by one code (supposed cause, not measured: the states
  start a word later, so the model's seeded noise falls on other decisions; trims move too, though
  the offset loop's path is unchanged).
- the checkers' polynomial select (`jiroa_prbs`, `chk31`, from the sequencer's state decode with a
  fan-out of 256): changes one word clock after the generator's, while the window still holds the
  bits sent before.
- the received word register (`jiroa_gearbox`, `w_q`): `rx_word` is the slip multiplexer's output
  taken at the word edge, so user data reaches `rx_word` one word clock later again (the logic
  bench's user words: latency 4 word clocks against 3 before, every word equal), and a slip written
  through SLIPn shows on `rx_word` one word clock after the write. The word alignment judges the
  multiplexer's own output, so the searches and the bring-up's timing are unchanged; `rx_valid` is
  unchanged too (the state and PART: the line's latency from the first user word sent to its
  arrival is several word clocks either way).

The sequencer's outputs that fan out widely (the word alignment's `align_en`, `align_loose` and
`align_start`) are flops loaded with the value they take in the next clock, and its other outputs
decode a one-hot copy of the state (jiroa_seq); both give, clock for clock, what the decode of the
state gave (Yosys `equiv_make`/`equiv_simple`/`equiv_induct` against the sequencer before,
docs/notes/flow-seq-room.md), so no latency changes there.

## Register map

16-bit registers at even byte addresses (`paddr[0]` is ignored). An unmapped address reads 0 and
ignores writes. A write has one wait state, a read two: the address, pwrite and pwdata are
registered at the end of the setup phase, and in the first access clock (pready 0) the registered
address is decoded. A write takes effect at the end of that clock and its access ends at the end of
the second access clock (pready 1). A read registers at the end of its first access clock each
bank's word (an AND-OR by the bank's selects: the control and status words, CODEk with DLYk, ERRk), beside its
bank; in its second access clock (pready 0) the three registered words are OR-ed into prdata,
registered at its end; the access ends at the end of the third access clock (pready 1). No APB port
then reaches a decode and a register in one word clock (docs/notes/flow-apb-wait-state.md), and no
read gathers the bits of the whole die into prdata in one word clock
(docs/notes/flow-register-read.md). The bank of the access (control and status, CODEk, ERRk, DLYk) is
decoded from paddr at the end of the setup phase into one flop a select, beside the address: the
read multiplexer's selects and the codes' write enables come from those flops
(docs/notes/flow-gearbox-align.md).

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0 | [0] start (write 1: begin a bring-up; taken in every state, below; reads 0), [1] prbs31 (mission PRBS: 1 PRBS31, 0 PRBS7), [2] mis_prbs (mission sends and checks PRBS instead of tx_word), [3] skip_offset (keep the trim codes of CODEn), [4] skip_deskew (keep the delay codes of CODEn), [5] clr_err (write 1: clear every ERRn; reads 0), [6] abort (write 1: end the bring-up or the mission, IDLE; wins over start; reads 0) |
| 0x02 | STATUS | ro | 0 | [3:0] state, [4] trained (MISSION), [5] failed (FAIL), [6] busy |
| 0x04 | EVENTS | rw1c | 0 | [0] alive time-out, [1] offset time-out, [2] deskew time-out, [3] alignment time-out, [4] PRBS7 lock time-out, [5] PRBS31 lock time-out, [6] PRBS check errors (some bit counted errors), [7] trained |
| 0x06 | IRQ_EN | rw | 0 | [7:0] mask of EVENTS onto irq |
| 0x08 | RANGE_E | ro | 0 | bit k: bit k's even slicer ran out of trim range |
| 0x0A | RANGE_O | ro | 0 | the same for the odd slicers |
| 0x0C | DSK_FLAG | ro | 0 | bit k: no delay code passed for bit k |
| 0x0E | ALIVE | ro | 0 | bit k: bit k found the marker in ALIVE |
| 0x10 | ALIGNED | ro | 0 | bit k: bit k's word alignment has ended |
| 0x12 | LOCKED | ro | 0 | bit k: bit k's PRBS checker is in step |
| 0x14 | PRBS_FAIL | ro | 0 | bit k: bit k counted errors in a PRBS check of this bring-up |
| 0x16 | INJECT | wo | | write a mask: bit 0 of the next word of each bit in the mask is flipped (one word) |
| 0x18 | CAL_N | rw | 64 | [7:0] N, decisions counted at each trim code (1..255) |
| 0x1A | CAL_SETTLE | rw | 8 | [7:0] word clocks after a trim code change before counting (waits settle + 1) |
| 0x1C | DSK_WORDS | rw | 64 | [7:0] word clocks judged at each delay code (pass: no error in any) |
| 0x1E | DSK_SETTLE | rw | 4 | [7:0] word clocks after a delay code change before judging (waits settle + 1; code 0, the sweep's first, DSK_LOOP_WORDS = 8 more) |
| 0x20 | PRBS_WORDS | rw | 256 | word clocks counted in each bring-up PRBS check (4096 bits per bit) |
| 0x22 | TO_ALIVE | rw | 256 | time-out of ALIVE, word clocks |
| 0x24 | TO_OFFSET | rw | 8192 | time-out of OFFSET |
| 0x26 | TO_DESKEW | rw | 24576 | time-out of DESKEW |
| 0x28 | TO_ALIGN | rw | 256 | time-out of ALIGN |
| 0x2A | TO_LOCK | rw | 64 | time-out of LOCK7 and LOCK31 |
| 0x2C | TRAIN_WORDS | ro | 0 | word clocks from start to MISSION (saturating) |
| 0x2E | ID | ro | 0x4A52 | |
| 0x30..0x36 | SLIP0..3 | rw | 0 | lane 4n+i's slip at [4i+3:4i] of SLIPn (bits, 0..15); training overwrites it |
| 0x38 | FAIL_CODE | ro | 0 | [3:0] why the sequencer is in FAIL (the failure codes below; 0 when it is not), [7:4] the state it failed in; cleared by a start or an abort |
| 0x3A | PART | ro | 0 | bit k: bit k takes part (the rx_valid rule above) |
| 0x40 + 2k | CODEk | rw | 0 | [6:0] trim_e, [13:7] trim_o of bit k (reset: trims 0). A write overrides the codes on the pins; the offset loop overwrites them while it runs (its load wins over a write in the same clock) unless skip_offset |
| 0x80 + 2k | DLYk | rw | 16 | [4:0] dly of bit k (reset: delay 16). A write overrides the code on the pins; the deskew loop overwrites it while it runs (its load wins over a write in the same clock) unless skip_deskew. (With the 5-bit trim, dly sat at [14:10] of CODEk; two 7-bit trims and the delay code no longer fit one 16-bit word) |
| 0x60 + 2k | ERRk | ro | 0 | bit k's error counter: errored words (word clocks in which its checker saw an error), saturating at 0xFFFF; counts while locked, in the PRBS checks and in MISSION with mis_prbs; cleared by a start |

The addresses, the CTRL bit positions and the reset values are in rtl/jiroa_pkg.sv (`A_*`, `C_*`,
`D_*`); this table is their description.

## The sequencer (`jiroa_seq`)

| state | code | sends | waits for | time-out (register, default): event, failure code |
|---|---|---|---|---|
| IDLE | 0 | zeros | CTRL.start | none |
| ALIVE | 1 | the marker | every bit aligned on it (below) | TO_ALIVE, 256: event 0; the bits found go on, the others are left out; none found: FAIL, code 1 |
| OFFSET | 2 | nothing (tx_idle = 1) | jiroa_offset_cal done (or skip_offset) | TO_OFFSET, 8192: event 1, FAIL, code 2 |
| DESKEW | 3 | PRBS7 | jiroa_deskew done (or skip_deskew) | TO_DESKEW, 24576: event 2, FAIL, code 3; at its end with no bit left: FAIL, code 7 |
| ALIGN | 4 | the marker | every taking-part bit aligned again | TO_ALIGN, 256: event 3, FAIL, code 4 |
| LOCK7 | 5 | PRBS7 | every taking-part checker locked | TO_LOCK, 64: event 4, FAIL, code 5 |
| CHECK7 | 6 | PRBS7 | PRBS_WORDS word clocks counted | fixed length; errors set PRBS_FAIL and event 6, those bits leave PART; none left: FAIL, code 8 |
| LOCK31 | 7 | PRBS31 | every taking-part checker locked | TO_LOCK, 64: event 5, FAIL, code 6 |
| CHECK31 | 8 | PRBS31 | PRBS_WORDS word clocks counted | as CHECK7; then event 7 (trained) |
| MISSION | 9 | tx_word, or PRBS with mis_prbs | | |
| FAIL | 10 | zeros | CTRL.start | |

Failure codes (FAIL_CODE[3:0], `F_*` in jiroa_pkg): 0 none, 1 ALIVE timed out with no bit alive,
2 OFFSET timed out, 3 DESKEW timed out, 4 ALIGN timed out, 5 LOCK7 timed out, 6 LOCK31 timed out,
7 no bit left after DESKEW (every alive bit flagged), 8 no bit left after a PRBS check (every
taking-part bit counted errors). FAIL_CODE[7:4] is the state in which it failed.

A bit takes part (PART) after ALIVE when it was alive; deskew's flag and errors in a bring-up PRBS
check take it out (the rx_valid rule above). The others are left out of every later wait and
check, so the rest of the bus trains (rx_valid stays 0 for them). A range flag leaves the bit in:
its slicer keeps the end of the trim range, and deskew and the PRBS checks judge the bit.

**Time-outs.** One 16-bit down counter, loaded with the state's limit (chosen by the registered
state) in the state's first clock and counted down to zero, and a flag registered from it (the
counter at 0 or 1): the next state reads that flag, with no wide compare in between. A time-out
ends its state TO + 1 word clocks after the state's first clock (at least 2). A PRBS check counts
errors for PRBS_WORDS word clocks (at least 1) from its second clock, then waits 3 more word
clocks (room for pipeline stages between the checkers and their counters) before it judges the
counters. A bring-up takes about 10 word clocks more than with the former compare: 23,112 word
clocks against 23,102 with the blocks bench's tt fit and benches/bus.case (jiroa_tb, seed 1), with
the same trained codes at tt, ss and ff. The time-outs are written like any set-up register,
so a bench can shorten them (tb/README.md: the cases to_offset ... to_lock31).

**Start, abort, restart.** CTRL.start is taken in every state. During a bring-up it aborts the
running one and begins a new one at ALIVE; in IDLE, MISSION and FAIL it begins one. Either way
every flag of the last bring-up is cleared at that clock, whether or not the loops will run
(skip_offset, skip_deskew): RANGE_E, RANGE_O, DSK_FLAG, ALIVE, ALIGNED (at ALIVE's first clock),
LOCKED, PRBS_FAIL, PART, FAIL_CODE, TRAIN_WORDS and every ERRk. CTRL.abort ends a bring-up or the
mission at once (IDLE, zeros sent); written with start in the same write, abort wins and the start
is not taken. EVENTS is the user's (write 1 to clear) and is not cleared by either. The trim and
delay codes stay as the aborted loop left them (the next bring-up's loops overwrite them; with
skip_offset / skip_deskew the codes in CODEk and DLYk are used).

**The loops' abort and done.** Each loop has an abort input (stop at once, without done: no code
is loaded in the clock of the abort, the codes already loaded stay, the flags stay) and a clear
input (the same, and its flags cleared). The sequencer aborts the offset loop when OFFSET is left
any other way than by the loop's done (a time-out, skip_offset, a start, an abort), and deskew
likewise for DESKEW; a start clears both. A loop takes a start only when idle, and the sequencer
takes a loop's done only while the start it gave in this state stands (`cal_run`, `dsk_run`), so
a done from an aborted run is never taken.

**The marker and the alive test.** The marker is a square wave of 16 ones and 16 zeros (words
0xFFFF and 0x0000 in turn). Its edges are the transmitter's word boundaries, so the slip at which
the received word is all-equal is the word alignment (any whole-UI shift of the sampling point, from
the deserialiser's arbitrary byte boundary or from deskew, is taken up). A bit is aligned after 4
words in a row that are all-equal *and alternate*; a wrong slip moves on by one bit a word clock.
This is also the alive test: a dead line (constant decisions), a stopped receiver (a missing
forwarded clock: the decisions freeze) or decisions at random (a line at the slicer's trip point)
never give 4 alternating all-equal words (random: 2^-15 a word). In ALIVE, which runs on the reset
delay code before deskew, "all-equal" asks only for the 14 middle bits of the word: that code samples
near the edge of the eye at some corner (11 codes, about 0.48 UI, from the trained code at ss), where
the bit after each marker edge is decided at random and a strict search timed out on 4 of 16 bits
(docs/notes/alive-marker-edge-bit.md); random decisions still pass with 2^-13 a word. ALIGN, after
deskew, searches again strictly.

## The loops

**Offset calibration** (`jiroa_offset_cal`, docs/interfaces.md), with every transmitter idle: a
successive-approximation search, TRIM_W = 7 trials a slicer (rtl/jiroa_pkg.sv; the search is written
for the trim width). It finds each slicer's first signed index s in -63..+63 whose count of ones
over CAL_N decisions is at most N/2, the code that a linear search from -63 upwards stops at: with u
the number of indices whose count is above N/2, s = u - 63, and u is found bit by bit, most
significant first. The first trial is s = 0 on every slicer (it settles the sign: a slicer that
reads mostly ones there has its trip point below the idle level and needs TRIM6 = 1); each next
trial halves the magnitude's interval (32, 16, 8, 4, 2, 1 from there). Code of s: `TRIM6 = (s > 0),
TRIM5..0 = |s|`. At each trial the codes settle (CAL_SETTLE + 1 word clocks), then each slicer's
synchronised decision is read once a word clock for CAL_N word clocks (a down counter loaded with
floor(N/2) + 1 that stops at zero: not at zero after N decisions means at most N/2 ones). After the
seventh trial each slicer's result loads (u = 127, above N/2 still at +63, keeps +63), and the range
flag is raised when the kept index is an end of the trim, the same rule at both ends: u = 0 (at most
N/2 already at -63; no index below it can tell how far beyond it the slicer lies), u = 126 (the first
passing index is +63) or u = 127 (none passes). A slicer whose first passing index is exactly -63 or
exactly +63 is flagged, as is one beyond either end (docs/notes/logic-range-flag-ends.md). The 16 even slicers
search together, then the 16 odd ones; each slicer has its own code on `code[7k+6:7k]`. Time:
2 × (7 × (CAL_SETTLE + 2 + CAL_N) + 1) + 1 = 1039 word clocks with the defaults (743 with the 5-bit trim), whatever the
offsets (the linear search took up to 4,590; TO_OFFSET's default, 8192, covers it).

**Deskew** (`jiroa_deskew`), on PRBS7 from every transmitter (each bit its own phase of the
sequence, so neighbours do not switch together): all 16 bits at once, every delay code 0..31 in
turn loaded on every bit, DSK_SETTLE + 1 word clocks to settle (the checker resynchronises within 31
bits after the sampling point slips by a bit), then DSK_WORDS word clocks judged; code 0 waits
DSK_LOOP_WORDS = 8 word clocks more, for the pattern's way round the loop (below). The rule (the
module's header has it in full, tb/unit_deskew_tb.sv its known answers):
- A code is *dead* where a bit whose data moved at an earlier code does not move (`moved`, from
  jiroa_ctrl: no slicer's decision changes; the model's dead codes, whose clock does not toggle), and
  so are the codes before the first and after the last code at which any bit moved (A0, A1). A dead
  code is an end of the usable range, never a wall; a dead code seen on one bit is dead for every bit
  (in the model all cells have the same dead codes). A live code *passes* for a bit when its own
  self-synchronising checker sees no error, else it *fails*. A run that touches a dead code or an
  end of the range is cut, a partial window, never an eye.
- Each bit's passing codes and the dead codes are stored; one shared scanner reads each bit's codes,
  a code a clock: its first two early and late edges, its longest passing and failing runs, its first
  whole passing run and its first whole closure.
- The codes per UI, U: from a pair of like edges of any bit (a failing and a passing run lie between
  them; no distance is chosen), the largest over the bits; where no bit shows one (every bit one
  closure: U is then not observable, docs/notes/logic-deskew-ui-measure.md), bounded:
  U_lo = P + F - 1 (a bit's longest passing and failing runs, the largest over the bits) and
  U_hi = A1 - A0 (the delay cell's range is designed to cover at least one UI), and taken in the
  middle, (U_lo + U_hi) / 2; U_lo where the bounds meet. Nothing is assumed from a fit.
- Each bit's code: the middle of a whole passing run; the middle of the range if every live code
  passes; from a whole closure L..E, the eye before it at (L + E - U) / 2 or the same eye one UI over,
  (L + E + U) / 2 (the gearbox's slip by one bit takes up the UI; ALIGN runs after DESKEW), the lower
  one inside the range; from a lone early edge E, E - 1/2 + (U - G) / 2, from a lone late edge L,
  L + 1/2 - (U - G) / 2, G the smallest whole closure over the bits. Halves up, within A0..A1, off a
  dead run inside the range. No code passing raises the bit's DSK_FLAG and sets code 16.
Time: DSK_LOOP_WORDS + 32 × (DSK_SETTLE + 2 + DSK_WORDS) + 16 × 36 + 2 + 16 × 42 + 1 = 3,499 word
clocks with the defaults (DSK_WORDS 64: with 32 the passing run's late edge sat one code wide of the 1e-12 window at
ss; the scanner takes 33 clocks a bit, twice, and each step's arithmetic has a clock of its own for
the slow corner's timing: docs/notes/flow-deskew-setup.md); TO_DESKEW's default, 24576, covers it. A
bring-up takes 5,138..5,143 word clocks from CTRL.start to MISSION (TRAIN_WORDS; 5,146..5,151 from
the release of reset, jiroa_tb's trained_word_clocks) on the model with benches/bus.case (the blocks
bench's trainings of the fit and its ten perturbed copies on run R's fits at tt, ss and ff, with the
7-bit trim and the first wait; 4,842..4,845 in the table below, before both; 3,705 with the deskew before the scan, which costs
time where per-bit records would have cost area: docs/notes/logic-deskew-record-area.md).

**The loop latency the deskew tolerates.** The sequencer starts the deskew in the clock in which
it loads the PRBS generator, so the training pattern enters the transmit word register as the sweep
starts. Until it has come round the loop (the transmit word and byte registers, the serialiser, the
line, the slicers, the deserialiser, the receive byte and word registers, the checker's 47-bit
history and its registered flag) every checker judges the decisions from before it (OFFSET's idle
line), which fail. A code judged on them fails whatever its eye; with a passing code after it that
is a false early edge, and with the bit's real early edge a pair of like edges about half a UI
apart, which as the largest pair over the bits sets U for all 16. So code 0 is loaded at the start
and first judged after DSK_LOOP_WORDS + DSK_SETTLE + 1 = 13 word clocks (208 UI; jiroa_pkg
`DSK_LOOP_WORDS`, the deskew's state S_LOOP), every later code after DSK_SETTLE + 1 = 5 (80 UI): no
code is judged before the pattern has crossed the loop, so no edge and no pair that sets U comes
from such a judgement. Two latencies bound it, measured on the model (`make logic-rx-scan`: the
hand-written tt file with the nominal case's offsets and skews, every bit's receive path made
longer by D UI, D = 0, 4, ... 128, noise and jitter off, each run's trained codes against D = 0's):
- a code change, whose decisions cross the receive path alone (the delay cell to the checker's
  flag): with DSK_SETTLE = 4 every code is unchanged at D = 24; from D = 28 a code's judged words
  begin with decisions of the code before, which reads an early edge up to a code late (at most one
  code moved, on up to 5 bits, and no check failed up to D = 128). Each word of DSK_SETTLE adds 16 UI.
- the start, whose pattern crosses the whole loop: with code 0 judged after DSK_SETTLE + 1 like the
  others, the codes were unchanged at D = 8 and moved by up to two codes from D = 12 (4 to 6 bits
  failing the delay check); the first wait adds 128 UI to that, and no run of the scan judged code 0
  stale (each bit's code 0 passed or failed alike at every D, its `bit<k>_dsk_map`).
The transistor lane's deserialiser (des2to8) has no reset and wakes in one of its counter's four
states, which moves each bit's byte boundary by 0, 2, 4 or 6 UI against the others, and a retiming
register on `rx_byte` would add a byte (8 UI). The logic bench's rx_late cases
(tests/cases/logic_rx_late.case: 8, 10, 12 and 14 UI more, four bits each) train every bit within a
code step of the model's best on the hand-written file and the tt and ff fits, and at the margins of
the cases without them on the three fits; the former start misplaced bits there by up to 176 ps
(docs/notes/deskew-first-code-stale.md).

**The deskew on perturbed delay cells (model, measured here).** Each corner's fit of the CI run of
the main branch made while this was written (its `build/signoff/jiroa/spec/blocks/C/model/params.txt`,
copied) and four copies of it:
every entry of `dly_delay_s` and `dlyb_delay_s` (the cell's delay at each code, model/src/blocks.hpp
DelayCell; the dead entries -1 kept) scaled by 0.8 and by 1.25, and `clk_ckd_delay_s` and
`clk_ckdb_delay_s` (the clock path from the pad to the cells, ClockPath) both moved by -150 ps and
+150 ps. The logic trained on each (`build/tb/jiroa_tb +params=P +case=benches/bus.case +seed=1
+mission_bits=16000`), then the model's bathtub of every bit at its trained codes (`build/model/
jiroa_model bathtub --params P --case benches/bus.case --bit K --dly D --trim-e E --trim-o O
--jitter-rms 2e-12 --noise-rms 1e-3 --ber 1e-12`, as benches/jiroa_bench.py bathtub_figures runs it)
and benches/meas.py `bathtub_walls` on both slicers; the copies and the driving script were scratch
files, not kept. Each bit: trained code / the model's best code (`bit<k>_best_dly`), `*` where the
trained instant is more than one code step from the best one modulo one UI (jiroa_tb's check);
the worst margin at 1e-12 over the 16 bits and both slicers; the same at the model's best codes;
word clocks from start to MISSION. Every bit trained without a flag and every mission PRBS31 test
ran without error.

| corner | set | bits 0..15: trained / best | worst margin (UI) | at the best codes | training |
|---|---|---|---|---|---|
| tt | fit | 23/22 25/25 24/23 23/23 25/25 25/24 24/23 23/22 24/24 23/22 24/23 25/25 26/25 22/22 25/25 24/24 | 0.396 (bit 2, even) | 0.418 | 4843 |
| tt | delay x0.8 | 24/27* 2/31* 25/28* 25/28* 2/31* 1/30* 25/29* 24/28* 1/30* 24/27* 0/29* 2/31* 2/31* 24/27* 2/31* 0/29* | 0.305 (bit 8, even) | 0.426 | 4843 |
| tt | delay x1.25 | 18/18 20/20 19/18 18/18 20/20 20/19 19/19 18/18 19/19 18/18 19/19 20/20 20/20 18/18 20/20 19/19 | 0.409 (bit 5, even) | 0.418 | 4843 |
| tt | clock -150 ps | 4/30 7/6 5/31 5/31 7/6 7/6 5/31 4/30 6/5 4/30 5/5 7/6 7/7 4/30 7/6 6/5 | 0.395 (bit 5, even) | 0.417 | 4844 |
| tt | clock +150 ps | 14/14 17/17 15/15 15/15 17/17 17/16 16/15 14/14 16/16 14/14 16/16 17/17 18/17 14/14 17/17 16/16 | 0.406 (bit 12, even) | 0.419 | 4843 |
| ss | fit | 3/27 5/6 4/4 3/4 5/6 5/30 4/29 3/28 5/5 3/28 4/29 5/6 6/6 2/27 5/6 4/5 | 0.366 (bit 13, odd) | 0.405 | 4843 |
| ss | delay x0.8 | 5/4 8/7 6/5 6/5 8/7 8/7 6/6 6/5 7/6 5/4 7/6 8/7 9/8 5/4 8/7 7/6 | 0.373 (bit 7, even) | 0.404 | 4843 |
| ss | delay x1.25 | 3/3 5/5 3/22 3/22 5/24 4/23 3/22 3/3 4/23 3/3 4/4 5/5 5/24 22/3 5/24 4/4 | 0.386 (bit 6, odd) | 0.398 | 4842 |
| ss | clock -150 ps | 11/10 13/13 12/11 11/11 13/13 13/12 12/11 11/11 12/12 11/10 12/12 13/13 14/13 11/10 13/13 12/12 | 0.382 (bit 12, even) | 0.400 | 4843 |
| ss | clock +150 ps | 22/20* 24/22* 23/21* 22/21 24/22* 24/22* 23/21* 22/20* 23/22 22/20* 23/21* 24/22* 25/23* 22/20* 24/22* 23/21* | 0.329 (bit 2, even) | 0.400 | 4842 |
| ff | fit | 8/8 11/11 9/9 9/9 11/11 10/11 9/10 8/9 10/10 8/8 10/10 11/11 11/12 8/8 11/11 10/10 | 0.418 (bit 12, odd) | 0.430 | 4844 |
| ff | delay x0.8 | 12/10* 15/14 13/11* 13/11* 16/14* 15/13* 14/12* 13/11* 14/13 13/10* 14/12* 16/14* 16/15 12/10* 15/14 14/13 | 0.378 (bit 9, even) | 0.428 | 4844 |
| ff | delay x1.25 | 5/29* 8/9 6/30* 6/30* 8/9 7/31* 6/30* 5/7* 7/31* 5/7* 6/8* 8/9 8/9 5/29* 8/9 7/8 | 0.365 (bit 10, odd) | 0.423 | 4844 |
| ff | clock -150 ps | 17/17 20/20 18/18 17/18 20/20 20/19 18/18 17/17 19/19 17/17 18/18 20/20 21/20 16/17 20/20 19/19 | 0.411 (bit 12, even) | 0.429 | 4844 |
| ff | clock +150 ps | 2/28* 4/31* 3/29* 3/0* 5/31* 4/2* 3/29* 2/28* 4/30* 2/28* 3/1* 4/31* 5/3* 2/28* 4/31* 4/1* | 0.358 (bit 3, even) | 0.434 | 4845 |

On these fits every set is at least 0.3 UI (the row `timing_margin_perturbed`); the fits' codes are within one
code of the model's best instant, modulo one UI, at every bit. The two lowest: tt with the delay
x0.8 (0.305: 33 codes per UI, more than the 31 the range holds, so U_hi is below U; every bit's one
closure lies mid-range, where U_lo = 21 is far below too) and ss with the clock +150 ps (0.329: U_lo =
24 is close to U = 25, the middle of the bounds, 27.5, is not). With the former rule (U_LO 24 and
U_HI 27, chosen on the fits) the same sets gave 0.309 / 0.255 / 0.301 at worst at tt / ss / ff
(docs/notes/logic-deskew-perturbed-sets.md). With tests/cases/logic_nominal.case in place of
benches/bus.case (bit skews of 40 ps rms instead of 20, other offsets), trained and judged the same
way, tt with the delay x0.8 gave 0.2997 UI, below the row, and every other set at least 0.343.

**On the fits of the corrected characterisation (the CI run of these sources, run L of
docs/notes/ci-time-minutes.md, the front end at 0.89 mA).** The characterisation measures the clock
path from the model's own clock pad and the front end's delay on the line's real swing
(docs/notes/lane-model-centre-offset.md), which moved the fitted clock path by 6 to 10 ps; the blocks bench's perturbed trainings on those fits
(`timing_margin_perturbed_<set>_ui`, worst over the 16 bits and both slicers, UI; fit / x0.8 / x1.25 /
clock -150 ps / clock +150 ps): tt 0.396 / 0.309 / 0.402 / 0.403 / 0.406, ss 0.339 / 0.347 /
**0.223** / 0.383 / 0.314, ff 0.418 / 0.380 / 0.362 / 0.421 / 0.348 (the CI run of the 1.10 mA front
end, run I of docs/notes/ci-time-minutes.md: tt 0.394 / 0.308 / 0.402 / 0.406 / 0.402, ss 0.359 /
0.360 / 0.232 / 0.385 / 0.319, ff 0.423 / 0.381 / 0.358 / 0.420 / 0.364; the lower pole of the 0.89 mA
front end takes most of the difference at ss: docs/notes/rxfe-089-perturbed-margin-ss.md). At ss with
the delay per code x1.25 (19.9 codes per UI; read on run I's training, and this run trained the same
delay codes but bit 7's, 1 against 0) every bit shows one closure of two codes at codes 12..13
and passes at every other code; no pair, so U is bounded by 19 and 31 and taken at 25, and every bit
lands about 2.5 codes early: the row is missed there and stands in signoff/pending. Bit 0 would show
its pair of late edges with its closure one code earlier. The harmonic mean of the bounds (the minimax
in time) was tried on the fits of the 1.10 mA front end: 0.273 there (against 0.232 with the middle),
but the tt x0.8 sets fell below 0.3 UI (docs/notes/logic-deskew-harmonic-u.md); the middle is kept.

**Placement and the 1e-12 contour (measured on run R's fits and bathtubs; the model).** The deskew
judges each code over DSK_WORDS = 64 words (1,024 bits a bit: it sees the window at an error rate
near 1e-3). The middle of that window and the middle of the window at 1e-12 (2 ps rms jitter, 1 mV rms
noise) differ by at most 0.0015 UI over the 16 bits, both slicers and the three corners (0.0004 at
1e-6): the walls fall from 1e-3 to 1e-12 within 11 to 14 ps on both sides alike, so the placement
rule above is kept, with one dwell and no extrapolation along the error rate; the placement on the
1e-12 contour is the placement on the window the checkers see, to within that. What the trained
codes leave behind against the best live code of each bit is printed by the blocks bench
(`timing_margin_loss_ui`, the project's row `timing_margin_loss`, at most 0.03 UI; `deskew_bits_off_best`
beside it): it is set by the delay cell's code-to-time map, which the loop cannot see when no bit
shows two like edges (the codes per UI bounded) and which is not linear (ss: 21.5 ps a code in the
middle of the range, 17.5 at its top). `make deskew-study RUN=<clone>` measures both on a CI run:
docs/notes/deskew-loss-code-to-time.md.

**PRBS** (`jiroa_prbs`): PRBS7 x^7 + x^6 + 1 and PRBS31 x^31 + x^28 + 1, 16 bits a word clock,
bit 0 first. One generator; bit k sends x[n] xor x[n-k], the same sequence at another phase
(shift-and-add property), so each checker is the plain one. The seed is 31 consecutive bits of
the PRBS7 sequence, so every bit's PRBS7 is clean from its first word (any non-zero seed serves
PRBS31). The checkers are self-synchronising on
the received bits (no alignment needed; in step 31 bits after the pattern arrives). One wrong bit on
the line breaks the recurrence three times, in one or two words (PRBS7) or two or three words
(PRBS31). A word clock whose newest 31 received bits are all zero is an errored word as well
(neither sequence has 31 zeros in a row): an all-zero input keeps either recurrence, so without it
decisions frozen at zero (a delay code whose clock does not toggle, docs/interfaces.md) would pass
deskew. A checker locks after 8 error-free words in a row and counts only while locked.

## Size

`make rtl-lint` prints the Yosys generic cell count of `synth -top jiroa_ctrl` (19.7 k cells with
the deskew that stores each bit's passing codes, 18.1 k with the former one; 14.5 k with the repairs
of the loops' abort, the failure code and the down-counting time-out; 14.0 k before, of which 2355
flip-flops; build/rtl/synth_stat.txt; 13.6 k before the checkers' zero-run term, which adds a 31-input
NOR a bit). Mapped by ABC to sky130_fd_sc_hd (tt Liberty, a check run here, not part of the flow) the
13.6 k version was about 12.1 k cells and 0.119 mm²; jiroa_deskew alone is 0.043 mm² (941
flip-flops) against 0.026 mm² for the former one, the whole logic 0.175 mm² against 0.157 mm²
(docs/notes/logic-deskew-record-area.md). The flip-flops are
mostly per-bit state that the 16 bits each need: the receive windows (47 bits a bit, for the slip and
the PRBS31 checker), the transmit bytes, the codes, the error counters and the offset counters.
