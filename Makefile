# Groundquiet build and checks
SIGNOFF ?= signoff
CONFIG := signoff/groundquiet.toml
PYTHON ?= python3
IVERILOG ?= iverilog -g2012 -Wall
VVP_RUN ?= vvp -n
NGSPICE ?= ngspice -b
COUNTER_RTL := rtl/counter.sv
# enable guard of the counter built for benches that start the bias from its operating point
SHORT_GUARD := 16

.PHONY: all rtl column logic logic-bench logic-reset logic-cosim logic-model logic-run test check clean plots
.PHONY: layout layout-png

all: rtl

rtl: build/rtl/counter_cosim.vvp build/rtl/counter_cosim_short.vvp

build/rtl:
	mkdir -p $@

# d_cosim loads these; decks under signoff give "$ROOT/build/rtl/counter_cosim.vvp".
# The product's 768-clock guard; and the short guard for decks that judge no start-up
build/rtl/counter_cosim.vvp: $(COUNTER_RTL) rtl/counter_cosim.sv | build/rtl
	$(IVERILOG) -s counter_cosim -o $@ $^

build/rtl/counter_cosim_short.vvp: $(COUNTER_RTL) rtl/counter_cosim.sv Makefile | build/rtl
	$(IVERILOG) -s counter_cosim -Pcounter_cosim.GUARD=$(SHORT_GUARD) -o $@ $(COUNTER_RTL) rtl/counter_cosim.sv

build/rtl/counter_tb.vvp: $(COUNTER_RTL) tb/counter_tb.sv | build/rtl
	$(IVERILOG) -s counter_tb -o $@ $^

build/rtl/reset_tb.vvp: $(COUNTER_RTL) tb/reset_tb.sv | build/rtl
	$(IVERILOG) -s reset_tb -o $@ $^

# the counter, with the product's guard, around the real-number model
build/rtl/logic_tb.vvp: $(COUNTER_RTL) model/comparator.sv tb/logic_tb.sv | build/rtl
	$(IVERILOG) -s logic_tb -o $@ $^

# the main job: the whole column at the typical corner, printing its codes
column: rtl layout
	$(SIGNOFF) sim $(CONFIG) column --corner tt

logic: logic-bench logic-reset logic-cosim logic-model

# last line "failures = N", exit 1 on any failure
logic-bench: build/rtl/counter_tb.vvp
	$(VVP_RUN) $<

# the counter around the model, its stimulus from tb/logic_params.txt; last line "failures = N".
# logic-run is row logic_bench's command: it exits nonzero only when the bench cannot run (a
# missing or garbled parameter file, the watchdog), so that a failed check is read as N > 0;
# logic-model also fails on N > 0.
logic-run: build/rtl/logic_tb.vvp tb/logic_params.txt
	$(VVP_RUN) $< +params=tb/logic_params.txt

logic-model: build/rtl/logic_tb.vvp tb/logic_params.txt
	$(VVP_RUN) $< +params=tb/logic_params.txt > build/rtl/logic_tb.log; status=$$?; \
	  cat build/rtl/logic_tb.log; test $$status -eq 0 && grep -q '^failures = 0$$' build/rtl/logic_tb.log

# last line "unknown_outputs = N", exit 1 on any
logic-reset: build/rtl/reset_tb.vvp
	$(VVP_RUN) $<

# exits 1 unless code = 900 and valid = 1; a missing .vvp can hang d_cosim, hence the timeout
logic-cosim: build/rtl/counter_cosim.vvp
	timeout 120 $(NGSPICE) tests/cases/cosim_counter.sp

test:
	$(PYTHON) -m pytest -q tests

# what CI runs: everything from source, the project's tests, then sign-off whole on each configuration
check: rtl logic test layout
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

# the drawn core: Magic and the kit's device generators write build/layout/core.gds
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > magic.log 2>&1
	@grep -q "^core bbox" build/layout/magic.log && test -s build/layout/core.gds \
	  || { grep -i "error" build/layout/magic.log | grep -v timestamp; false; }

# doc/core_layout.png from the built layout
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/core.gds doc/core_layout.png

# Outside CI. Each block's shortest bench at the crossings of the specification's ranges, and the
# whole-length hold line at tt and ss_cold: doc/crossings.md. Needs build/layout/core.gds (make layout).
.PHONY: crossings transfer-seeds
crossings: rtl
	$(PYTHON) -m measure.sweeps crossings

# Outside CI. The transfer bench at 450 mV over 30 mismatch seeds at each locked corner (R6): doc/transfer_seeds.md
transfer-seeds: rtl
	$(PYTHON) -m measure.sweeps transfer-seeds

# Outside CI: the ramp-line disturbance that follows the decisions, from the decision deck with and
# without crossings at tt (pinned to tt's own temperature and supplies, which the project's rows on
# the decision deck would otherwise move), and its estimate for 640 columns (design review R28).
# The lines: the bench's 5 pF and this column's Cs (3 pF) in series with its gate node (about
# 20.2 fF: 9.1 fF of the core's extracted wiring, 4 fF of the column's, 7 fF of the pair's gates),
# 5.02 pF; the array's line with az open, 640 such series pairs and 5 pF of wiring, 17.84 pF.
.PHONY: kick-pair
kick-pair: rtl
	$(SIGNOFF) sim $(CONFIG) decision decision_still --corner tt --at temp=27 --at vdd=1.2 --at vddd=1.2 \
	  --out build/kick -j 2
	$(PYTHON) -m measure.kick_pair build/kick/spec/decision/tt* build/kick/spec/decision_still/tt* \
	  640 5.02e-12 17.84e-12

# the counter through the stock OpenROAD flow (work area build/flow); figures as name = number
.PHONY: flow
flow:
	flow/run.sh
