# offset: deleting the pause breakpoint by its count removed a saved vector instead

**Seen:** the first run of benches/offset.py at tt failed at its first trial:
`Error: measure even_q0 find(AT) : out of interval`. offset.log showed the resumed transient stop at
once, at the earlier breakpoint ("8 : condition met: stop when time > 8e-09"), so the measure asked
for a time the run had not reached.

**Cause, measured (offset.log, `status`):** ngspice numbers the deck's `.save` entries in the same
debug list as `stop` breakpoints. With seven saved vectors the first `stop when time > T` was number
8; the bench deleted number 1 (one of the saves) and left the old breakpoint, which is met again at
once.

**Fix:** before each new pause the bench reads `status`, requires exactly one `stop when time`
entry and deletes that number. tests/test_offset.py runs the bench against a stand-in for ngspice
(tests/cases/fake_ngspice.py) that numbers its breakpoints from 8 the same way, and a stand-in that
never pauses must make the bench fail.
