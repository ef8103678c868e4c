# lestra-sar build and test targets

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys

IVERILOG_FLAGS = -g2012 -Wall -Wno-timescale

LOGIC_RTL = rtl/sar_logic.sv

.PHONY: all cosim test-engine logic-reset logic-lint logic-synth logic-check test-scripts test check convert clean
.PHONY: layout plot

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

logic-lint:
	$(VERILATOR) --lint-only -Wall $(LOGIC_RTL)

logic-synth: | build/logic
	$(YOSYS) -q -l build/logic/synth.log -p "read_slang $(LOGIC_RTL); synth -top sar_logic; tee -o build/logic/synth_stat.txt stat"

logic-check: logic-lint logic-synth test-engine logic-reset

# Logic inside ngspice through d_cosim

cosim: build/cosim/sar_shim.vvp

build/cosim/sar_shim.vvp: benches/cosim/sar_shim.sv $(LOGIC_RTL) | build/cosim
	$(IVERILOG) $(IVERILOG_FLAGS) -s sar_shim -o $@ $^

build/logic build/cosim:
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

# Project tests and sign-off

test-scripts:
	python3 -m unittest discover -s tests/unit

test: test-scripts logic-check

check: test cosim layout
	signoff run signoff/comparator.toml
	signoff run signoff/sar.toml

# The 16-level conversion at tt, with its codes

CONVERT_RUN = build/signoff/sar.sim.convert/spec/convert/tt

convert: cosim
	signoff sim signoff/sar.toml convert --corner tt
	python3 scripts/code_error.py --levels tests/cases/levels16.txt --pairs 1 --offsets 0 $(CONVERT_RUN)/codes.txt

clean:
	rm -rf build
