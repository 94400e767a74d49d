# Jiroa: one bit of a ground-referenced die-to-die slice on SKY130.
# make netlists  leaf schematics (cells/*.sch) to SPICE subcircuits in build/cells/; a cell with a symbol
#                (cells/X.sym) is a sub-cell, netlisted inside the leaf that instantiates it
# make lane      the lane at typical: the fit, the logic's training on the model, then PRBS7 through pads
#                and channel on the trained codes, with its eye and figures (builds all it needs)
# make padeye    the pad-eye check at CORNER (tt by default): the lane's transmitters, channel and front
#                ends only, its pad eye against the model's on that corner's fit
# make test      the project's tests (measurements, netlist rules, model, logic lint, the logic bench
#                on the model for the perturbed trainings); installs the
#                Python packages of requirements.txt first
# make model     the C++ model: build/model/jiroa_model, libjiroa_model.a (with the DPI layer), test_model
# make ami       the IBIS-AMI kit in build/model/ami/: jiroa_tx.so, jiroa_rx.so, jiroa.ibs, the .ami files
# make touchstone  build/channel/pkg_channel.s8p: the package channel's S-parameters (the kit's recipe)
# make signoff   signoff run on every configuration in signoff/
# make layout    the drawn front end: Magic runs layout/grs_rx_fe.tcl into build/layout/grs_rx_fe.gds and .mag
# make flow      the logic through the stock OpenROAD flow ($FLOW_HOME) on sky130hd in build/flow, timed at
#                the slow and fast corners alone; prints the flow bench's figures (flow/README.md)
# make flow-plot docs/plots/logic_routed.png from build/flow's routed layout (KLayout in $PYTHON_EXE)
# make lane-scan the lane's timing margin in transistors at tt, ss and ff: the forwarded clock moved early and
#                late to the first error, on a sign-off run's fit and codes (LANE_RUN, default build/signoff/jiroa),
#                into $RUNS/lane_scan (benches/lane_scan.py; not in CI; about 40 lane runs, 4 at once)

SHELL    := /bin/bash
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# A schematic with a symbol beside it (cells/X.sym) is a sub-cell: xschem writes its .subckt into the
# netlist of each leaf that instantiates it (dly_cell holds dly_chain, dly_stage, dly_unit, dly_gates), so it
# gets no build/cells/X.spice of its own, and signoff's concatenation of the leaves defines it once.
SUBCELLS := $(patsubst cells/%.sym,%,$(wildcard cells/*.sym))
CELLS    := $(filter-out $(SUBCELLS),$(patsubst cells/%.sch,%,$(wildcard cells/*.sch)))
LEAVES   := $(patsubst %,build/cells/%.spice,$(CELLS))
SUBVIEWS := $(foreach c,$(SUBCELLS),cells/$(c).sch cells/$(c).sym)

.PHONY: all netlists lane padeye test signoff clean pydeps layout flow flow-plot deskew-study lane-scan
all: netlists

netlists: $(LEAVES)

# xschem writes each leaf as a .subckt whose ports are its pins in the order they stand in the file,
# followed by the .subckt of every sub-cell under it (ports in the order of its symbol's pins); cells/ is
# on the symbol path for those symbols (xschem does not look beside the parent schematic: a symbol it
# cannot find leaves a comment '... IS MISSING' in place of the instance, exit status 10 here; either
# way the netlist is removed, so that the next make writes it again). Every leaf is rewritten when a
# sub-cell changes.
build/cells/%.spice: cells/%.sch $(SUBVIEWS)
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1 || { cat build/cells/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; echo "$@: a symbol was not found"; rm -f $@; exit 1; }

clean:
	rm -rf build

# ---- the drawn front end (layout/grs_rx_fe.tcl draws it with the kit's device generators)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/grs_rx_fe.gds
build/layout/grs_rx_fe.gds: layout/grs_rx_fe.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/grs_rx_fe.tcl >build/layout/grs_rx_fe.log 2>&1 </dev/null \
	  || { cat build/layout/grs_rx_fe.log; exit 1; }
	@test -s build/layout/grs_rx_fe.gds -a -s build/layout/grs_rx_fe.mag \
	  || { cat build/layout/grs_rx_fe.log; echo "$@: not written"; exit 1; }

# ---- the Python packages that the benches and tests import (requirements.txt), once per change
pydeps: build/pydeps.ok
build/pydeps.ok: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# ---- the lane at typical, with its eye and figures (runs through signoff, which supplies the
# corner's models and the leaf netlists)
lane: netlists layout model tb pydeps
	signoff sim signoff/jiroa.toml lane --corner tt

# ---- the pad-eye check at one corner (benches/padeye.toml; about 15 CPU minutes at tt)
CORNER ?= tt
padeye: netlists layout model pydeps
	signoff sim benches/padeye.toml padeye --corner $(CORNER) --out build/padeye/$(CORNER) -j 1

# ---- where the deskew's trained instant loses margin (benches/deskew_study.py; model estimates on a
# finished CI run's blocks folders, RUN = the clone CI ran in; seconds; not in CI)
RUN ?= .
deskew-study: pydeps
	$(PYTHON) benches/deskew_study.py $(RUN)

# ---- the lane's margin scan (benches/lane_scan.py): LANE_RUN is a sign-off run's folder holding spec/lane/CORNER
# (`signoff run signoff/jiroa.toml` here, or a CI run's checkout's build/signoff/jiroa); its fit and codes are
# reused, each lane run one ngspice thread, at most 4 at once; the table, and scan.json in $RUNS/lane_scan (the
# script's default folder: lane_scan in the build tree's work folder)
LANE_RUN ?= build/signoff/jiroa
lane-scan: netlists layout model pydeps
	$(PYTHON) benches/lane_scan.py --run $(LANE_RUN) --jobs 4

# ---- tests: the measurements, the channel's post-processing, the IP's netlist rules
test: netlists pydeps
	$(PYTHON) -m pytest -q tests

# ---- sign-off: every configuration in signoff/ (the pending list says what is still open)
signoff: netlists layout model tb pydeps
	@for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c || exit 1;; esac; done
	@cat signoff/pending

# ---- the C++ model, its DPI layer and its unit tests (model/model.mk); `make test` builds them first
include model/model.mk
test: model ami

# ---- the logic (rtl/) and its benches (tb/): rtl-lint, tb, logic (tb/logic.mk); `make test` lints it
# and builds the logic's bench (tests/test_perturbed_margin.py runs it on the model)
include tb/logic.mk
test: rtl-lint tb

# ---- the logic through the stock OpenROAD flow on sky130hd (flow/: 6 threads, about 20 minutes)
flow:
	$(PYTHON) flow/flow_bench.py --work build/flow

flow-plot:
	$${PYTHON_EXE:-python3} flow/plot_routed.py --work build/flow
