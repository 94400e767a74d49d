# dly_cell as a hierarchy: a sub-cell's symbol that xschem did not find gave an empty cell

**Seen (measured).** The first netlist of the hierarchical cells/dly_cell.sch, written from the
project's root with the command the Makefile used for every leaf (`xschem -n -s -q -x --rcfile
$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc ... -N dly_cell.spice cells/dly_cell.sch`), held
`.subckt dly_cell` with no device and three comments, `*  XT -  dly_chain  IS MISSING !!!!` and the
same for XC and XG: xschem looks for a symbol on its library path and in the current folder, not
beside the schematic that instantiates it. It exited with status 10 and left the file in place, so a
second `make` would have taken the empty cell as up to date (by hand, outside a run folder; the same
schematic netlisted from inside cells/ found every symbol).

**Cause.** cells/ is not on the kit's xschem symbol path; the earlier flat schematic used kit symbols
only, so the question never came up.

**Fix.** The Makefile appends the project's cells/ to XSCHEM_LIBRARY_PATH (`--tcl '... append
XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'`), removes a netlist when xschem fails, and fails (and removes it)
when a netlist holds `IS MISSING`; checked with a copy of the Makefile without the path: `make`
stopped and left no build/cells/dly_cell.spice, and the real one then wrote the netlist that matched
the flat one (cells/dly_cell.md, $RUNS/dly_lvs).

**Two limits met on the way (not failures of the design).** benches/jiroa_bench.py's read_subckts,
which the lane's energy breakdown and tests/test_energy.py use, refuses a subcircuit with parameters,
so a unit cannot take its mult from its instance: the units of bits 4, 3, 2 (mult 4, 2, 1) and the
gate buffers (mult 1..16) are written out at their mult in dly_stage and dly_gates. And netgen cannot
evaluate the kit devices' geometry expressions (ad, as, pd, ps, nrd, nrs in W and nf: "unresolved
expressions" when every property is compared), so the strict comparison drops those six and they are
compared as text (cells/dly_cell.md).
