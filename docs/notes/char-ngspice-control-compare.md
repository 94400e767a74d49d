# A comparison in ngspice's control language wrote a file and gave a wrong value

**Seen.** In the first slicer search deck (the trim bisection of benches/blocks/slc_trim.cir, written
under $RUNS/), `let pos = s > 0` with `s = 3` printed `pos = 3`, and an empty file named `0`
appeared in the deck's folder; `let dec = v(q)[nq] > v(qb)[nq]` left a file named `v(qb)[nq]`. The
bisection then went the wrong way at every step. Measured: the files were there (listed), and
`print pos` showed 3.

**Cause.** In ngspice's control language `>` and `<` redirect a command's output, as in a shell, so
`let pos = s > 0` is `let pos = s` with its output sent to the file `0`. Also measured on the way: a
vector made by `let` after an analysis belongs to that analysis's plot, so `destroy all` took the
trial's decision with it (`if dec` then read an undefined vector and took the else branch).

**Fix.** Comparisons are written `gt`, `lt`, `ge`, `le`, `eq`, `ne` in every control section of the
characterisation decks (each deck's header says so), and each trial's result is copied into a string
variable (`set decv = "$&dq"`) before `destroy all` and `setplot const`, then read back with `let`.
