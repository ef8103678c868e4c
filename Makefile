# lestra-sar build and test targets

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys

IVERILOG_FLAGS = -g2012 -Wall -Wno-timescale

LOGIC_RTL = rtl/sar_clock_gate.sv rtl/sar_logic.sv

.PHONY: all cosim test-engine logic-reset logic-bench logic-lint logic-synth logic-check triggered-schedule test-scripts test check convert clean
.PHONY: layout plot model plots

# Real-number model, in Verilator for the long records

MODEL_SOURCES = $(LOGIC_RTL) model/sar_core_model.sv model/sar_adc_model.sv
VERILATOR_MODEL_FLAGS = --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
	-Wno-PROCASSINIT -Wno-BLKSEQ -Wno-TIMESCALEMOD

model: build/model/model_bench

build/model/model_bench: $(MODEL_SOURCES) model/model_bench.sv | build/model
	$(VERILATOR) $(VERILATOR_MODEL_FLAGS) --top-module model_bench -Mdir build/model/obj \
		-o ../model_bench $(MODEL_SOURCES) model/model_bench.sv > build/model/verilator.log

all: cosim build/logic/engine.vvp build/logic/reset.vvp

# Logic

build/logic/engine.vvp: tests/logic/engine_tb.sv $(LOGIC_RTL) | build/logic
	$(IVERILOG) $(IVERILOG_FLAGS) -s engine_tb -o $@ $^

build/logic/reset.vvp: tests/logic/reset_tb.sv $(LOGIC_RTL) | build/logic
	$(IVERILOG) $(IVERILOG_FLAGS) -s reset_tb -o $@ $^

test-engine: build/logic/engine.vvp
	$(VVP) -n $<

logic-reset: build/logic/reset.vvp
	$(VVP) -n $<

# The logic bench around the core model, in Verilator

LOGIC_BENCH_SOURCES = $(LOGIC_RTL) model/sar_core_model.sv model/sar_adc_model.sv tests/logic/logic_bench.sv

# The bench compares 64-bit register reads with int constants, and its force on the core's cmp
# reads to Verilator as an asynchronous use of that flop, so both warnings are off for it.
VERILATOR_BENCH_FLAGS = --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-PROCASSINIT \
	-Wno-BLKSEQ -Wno-TIMESCALEMOD -Wno-WIDTHEXPAND -Wno-SYNCASYNCNET

# Variables start random rather than zero, from a fixed seed, so that two-state simulation
# cannot hide a register that reset misses.
LOGIC_BENCH_ARGS = +blocks=tests/cases/logic_blocks.txt +temp=27 +seed=1 +verilator+rand+reset+2 +verilator+seed+1

build/logic/logic_bench: $(LOGIC_BENCH_SOURCES) | build/logic
	$(VERILATOR) $(VERILATOR_BENCH_FLAGS) --top-module logic_bench -Mdir build/logic/obj \
		-o ../logic_bench $(LOGIC_BENCH_SOURCES) > build/logic/verilator.log

# The bench exits 0 whatever its count of failures, which the logic_bench row judges. The
# target fails only when the run crashed or printed no count.
logic-bench: build/logic/logic_bench tests/cases/logic_blocks.txt
	started=$$(date +%s); $< $(LOGIC_BENCH_ARGS) > build/logic/logic_bench.log; status=$$?; \
		echo "logic bench: $$(( $$(date +%s) - started )) s of wall time"; \
		cat build/logic/logic_bench.log; \
		test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' build/logic/logic_bench.log

logic-lint:
	$(VERILATOR) --lint-only -Wall $(LOGIC_RTL)

logic-synth: | build/logic
	$(YOSYS) -q -l build/logic/synth.log -p "read_slang $(LOGIC_RTL); synth -top sar_logic; tee -o build/logic/synth_stat.txt stat"

logic-check: logic-lint logic-synth test-engine logic-reset logic-bench
	grep -q '^failures = 0$$' build/logic/logic_bench.log

# The triggered run's frames in Icarus, with the model's core in place of the transistors and the
# deck's own sim_args. The core is ideal (tests/cases/triggered_blocks.txt: the design weights, no
# offset, unsettled step or noise), so the figures should be the ideal ones, and the testbench
# writes the deck's measures from it.

TRIGGERED_RUN = build/logic/triggered
TRIGGERED_POST = --levels tests/cases/triggered_levels.txt --starts 4 --pairs 1 \
	--registers tests/cases/triggered_registers.txt --measures $(TRIGGERED_RUN)/measures.txt

build/logic/triggered.vvp: tests/logic/triggered_tb.sv benches/cosim/sar_shim.sv model/sar_core_model.sv $(LOGIC_RTL) | build/logic
	$(IVERILOG) $(IVERILOG_FLAGS) -DPROJECT_ROOT='"$(CURDIR)"' -s triggered_tb -o $@ $^

triggered-schedule: build/logic/triggered.vvp
	mkdir -p $(TRIGGERED_RUN)
	cd $(TRIGGERED_RUN) && $(VVP) -n $(CURDIR)/$< $$(grep -o '"+[^"]*"' $(CURDIR)/benches/triggered.inc | tr -d '"') \
		+events=$(CURDIR)/tests/cases/triggered_events.txt +blocks=$(CURDIR)/tests/cases/triggered_blocks.txt \
		+temp=27 +seed=1 > frames.log
	cat $(TRIGGERED_RUN)/frames.log
	python3 scripts/triggered_error.py $(TRIGGERED_POST) $(TRIGGERED_RUN)/codes.txt

# Logic inside ngspice through d_cosim

cosim: build/cosim/sar_shim.vvp

build/cosim/sar_shim.vvp: benches/cosim/sar_shim.sv $(LOGIC_RTL) | build/cosim
	$(IVERILOG) $(IVERILOG_FLAGS) -DPROJECT_ROOT='"$(CURDIR)"' -s sar_shim -o $@ $^

build/logic build/cosim build/model:
	mkdir -p $@

# The drawn comparator, from the kit's Magic device generators

MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sar_comparator.tcl > magic.log 2>&1 < /dev/null
	test -s build/layout/sar_comparator.gds

plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/sar_comparator.gds doc/sar_comparator.png

# The datasheet's curves. The sweeps run through signoff sim, so each plot rests on the same
# netlists as sign-off, and each names the commit it was made from.

PLOTS_RUN = build/plots
PLOT_CORNERS = tt ss_cold ff_hot
PLOT_OVERDRIVES_MV = 0.5 1 2 5 10 20
HISTOGRAM_CONVERSIONS = 262144

plots: model cosim layout
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	rm -rf $(PLOTS_RUN)
	signoff sim signoff/sar.toml model --corner tt --samples 0 --out $(PLOTS_RUN)/model > $(PLOTS_RUN)-model.log
	mkdir -p $(PLOTS_RUN)/model/histogram
	cp $(PLOTS_RUN)/model/spec/model/tt/blocks.txt $(PLOTS_RUN)/model/histogram/
	cd $(PLOTS_RUN)/model/histogram && ../../../model/model_bench $$(cat ../spec/model/tt/model.args) \
		+histogram=$(HISTOGRAM_CONVERSIONS) > model.log
	cp $(PLOTS_RUN)/model/histogram/histogram.txt $(PLOTS_RUN)/model/spec/model/tt/
	for corner in $(PLOT_CORNERS); do \
		signoff sim crossings/crossings.toml track_tau --corner $$corner -j 1 --out $(PLOTS_RUN)/track/$$corner > /dev/null & \
	done; \
	for corner in $(PLOT_CORNERS); do \
		signoff sim signoff/sar.toml comparator --corner $$corner --samples 0 -j 2 \
			--at overdrive=$$(echo $(PLOT_OVERDRIVES_MV) | awk '{for (i = 1; i <= NF; i++) printf "%s%g", (i > 1 ? "," : ""), $$i / 1000}') \
			--out $(PLOTS_RUN)/decision/$$corner > /dev/null; \
	done; wait
	python3 scripts/plot_datasheet.py --model $(PLOTS_RUN)/model/spec/model/tt --track $(PLOTS_RUN)/track \
		--decision $(PLOTS_RUN)/decision --overdrives-mv $(PLOT_OVERDRIVES_MV) \
		--source "make plots, signoff sim runs of commit $$(git rev-parse --short HEAD) in $(PLOTS_RUN)"

# Project tests and sign-off

test-scripts:
	python3 -m unittest discover -s tests/unit

test: test-scripts logic-check

check: test cosim layout model
	signoff run signoff/comparator.toml
	signoff run signoff/sar.toml

# The 16-level conversion at tt, with its codes

CONVERT_RUN = build/signoff/sar.sim.convert/spec/convert/tt

convert: cosim layout
	signoff sim signoff/sar.toml convert --corner tt
	python3 scripts/code_error.py --levels tests/cases/levels16.txt --pairs 0 --offsets 0 $(CONVERT_RUN)/codes.txt

# The logic through the stock OpenROAD flow, with its slack, violations and power

.PHONY: flow

flow:
	flow/run.sh build/flow

clean:
	rm -rf build
