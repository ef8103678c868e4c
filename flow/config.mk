# sar_logic on sky130hd through OpenROAD-flow-scripts, run by flow/run.sh

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(SAR_ROOT)/rtl/sar_clock_gate.sv $(SAR_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang

# Clock gates as the kit's integrated cell, through the platform's own wrapper
export VERILOG_DEFINES = -D SAR_KIT_CLOCK_GATE -D OPENROAD_CLKGATE
export SDC_FILE = $(SAR_ROOT)/flow/sar_logic.sdc

# ORFS unsets SDC_FILE before CTS, so the hook reads the SDC under a name of its own
export SAR_SDC = $(SAR_ROOT)/flow/sar_logic.sdc

# The speed script maps to about 500 fewer cells than the area script (3,036 against 3,538 in
# synthesis), at 3 % more area
export ABC_AREA = 0

# Clock tree of small buffers and no dummy loads, built on clk alone. Each clock gate drives its
# own register directly. At 16 MHz the skew budget is wide, and the stock tree (clkbuf_16, three
# buffers under every gate) took half the logic's power.
export CTS_ARGS = -clk_nets clk -repair_clock_nets -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# Floorplan and placement
# One site of padding keeps cells from abutting. Pin access then chooses each cell's pattern alone
# rather than along rows of touching cells, which took about half of its time.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Port buffers that drive like the cells they replace, not the delay cell that buffer_ports picks
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Routing
export FASTROUTE_TCL = $(SAR_ROOT)/flow/fastroute.tcl

# Repair at the slowest and fastest views of the 1.62 to 1.98 V logic supply
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree, with port budgets from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_ROOT)/flow/post_cts.tcl

# Worst slack of each corner for flow/figures.py
export POST_FINAL_REPORT_TCL = $(SAR_ROOT)/flow/corner_slack.tcl
