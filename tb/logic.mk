# tb/logic.mk: the logic (rtl/) and its benches (tb/), included by the top Makefile.
#   make rtl-lint  Verilator --lint-only -Wall, Icarus -g2012 and Yosys (read_slang; synth -top
#                  jiroa_ctrl; no latch), each must pass with no warning; cell count in build/rtl/
#   make tb        build/tb/jiroa_tb (Verilator bench linked with the model by DPI; needs `make model`),
#                  build/tb/reset_tb.vvp (Icarus reset test) and the Icarus unit benches
#                  build/tb/unit_{prbs,deskew,offset,gearbox}_tb.vvp
#   make logic     the logic bench: every Verilator case and the reset test (tb/run_logic.py)
#   make logic-rx-scan  the deskew against a longer receive path: every bit's receive path 0..128 UI longer
#                  on the model, noise off, the trained codes against those of 0 (tb/rx_delay_scan.py; 33
#                  Verilator runs, two at once, about two minutes; not in CI)
RTL_SRC  := rtl/jiroa_pkg.sv rtl/jiroa_prbs.sv rtl/jiroa_gearbox.sv rtl/jiroa_offset_cal.sv rtl/jiroa_deskew.sv \
            rtl/jiroa_seq.sv rtl/jiroa_regs.sv rtl/jiroa_ctrl.sv
VERILATOR ?= verilator
IVERILOG  ?= iverilog
YOSYS     ?= yosys

.PHONY: rtl-lint tb logic logic-rx-scan

rtl-lint: build/rtl/lint.ok

build/rtl/lint.ok: $(RTL_SRC) tb/logic.mk
	@mkdir -p build/rtl
	$(VERILATOR) --lint-only -Wall --top-module jiroa_ctrl $(RTL_SRC) >build/rtl/verilator.log 2>&1 \
	  || { cat build/rtl/verilator.log; exit 1; }
	@! grep -q '%Warning\|%Error' build/rtl/verilator.log || { cat build/rtl/verilator.log; exit 1; }
	$(IVERILOG) -g2012 -o build/rtl/ctrl.vvp $(RTL_SRC) >build/rtl/iverilog.log 2>&1 \
	  || { cat build/rtl/iverilog.log; exit 1; }
	@! test -s build/rtl/iverilog.log || { echo "iverilog printed:"; cat build/rtl/iverilog.log; exit 1; }
	$(YOSYS) -q -l build/rtl/yosys.log -p "read_slang $(RTL_SRC); synth -top jiroa_ctrl; \
	  select -assert-none t:\$$*latch* t:\$$_DLATCH*; tee -o build/rtl/synth_stat.txt stat" \
	  >/dev/null 2>&1 || { tail -30 build/rtl/yosys.log; exit 1; }
	@! grep -a -q -E '^Warning:|: warning:' build/rtl/yosys.log || { grep -a -E -A3 '^Warning:|: warning:' build/rtl/yosys.log; exit 1; }
	@grep -E '^ +[0-9]+ +cells' build/rtl/synth_stat.txt | head -1 | sed 's/^ */rtl-lint: yosys synth cells = /'
	@touch $@

UNIT_TB := prbs deskew offset gearbox

tb: build/tb/jiroa_tb build/tb/reset_tb.vvp $(patsubst %,build/tb/unit_%_tb.vvp,$(UNIT_TB))

build/tb/jiroa_tb: tb/jiroa_tb.sv tb/tb_util.cpp $(RTL_SRC) model/dpi/jiroa_dpi.svh $(MODEL_LIB) tb/logic.mk | model
	@mkdir -p build/tb
	@# Verilator's own make does not see the model's library change: remove the binary so it relinks.
	@# --x-assign unique --x-initial unique: every register's initial value (and every X assigned)
	@# is zero by default and random with +verilator+rand+reset+2 +verilator+seed+N at run time
	@# (the cases nominal_rr* of tb/run_logic.py).
	@rm -f $@
	$(VERILATOR) --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module jiroa_tb \
	  --x-assign unique --x-initial unique \
	  --build-jobs 1 -O3 -CFLAGS -O2 -Imodel/dpi -Irtl --Mdir build/tb/obj -o ../jiroa_tb \
	  $(RTL_SRC) tb/jiroa_tb.sv tb/tb_util.cpp $(CURDIR)/$(MODEL_LIB) >build/tb/verilator.log 2>&1 \
	  || { tail -40 build/tb/verilator.log; exit 1; }

build/tb/reset_tb.vvp: tb/reset_tb.sv $(RTL_SRC)
	@mkdir -p build/tb
	$(IVERILOG) -g2012 -o $@ $(RTL_SRC) tb/reset_tb.sv

build/tb/unit_%_tb.vvp: tb/unit_%_tb.sv $(RTL_SRC)
	@mkdir -p build/tb
	$(IVERILOG) -g2012 -o $@ $(RTL_SRC) $<

logic: tb
	$(PYTHON) tb/run_logic.py

logic-rx-scan: tb
	$(PYTHON) tb/rx_delay_scan.py
