# sar_logic against the analog core and the microcontroller's bus

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# cmp_clk is clk through a clock gate, so its path from clk is combinational
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# one control buffer input in sar_core and its wire
set_load 0.01 [get_ports {trk tsw dacp[*] dacn[*] cmp_clk bias_en}]
# bus wires to the microcontroller
set_load 0.02 [get_ports {reg_rdata[*] data[*] valid cal_busy cal_fail}]

# Budgets count from the mean clock arrival at our registers once the tree is built
set outside [at_mean_arrival clk]

# Bus
# The bus launches at the rising edge and takes reg_rdata and the results at the next one. Each side
# gets a third of the period, which leaves the middle third to the register read mux.
set bus_inputs [get_ports {rst_n en start cal_req reg_we reg_addr[*] reg_wdata[*]}]
set bus_outputs [get_ports {reg_rdata[*] data[*] valid cal_busy cal_fail}]
set_input_delay {*}$outside -max 20 $bus_inputs
set_input_delay {*}$outside -min 0 $bus_inputs
set_output_delay {*}$outside -max 20 $bus_outputs
set_output_delay {*}$outside -min 0 $bus_outputs

# Comparator
# cmp is taken at the falling edge of clk. From cmp_clk leaving the logic it takes 1 ns through the
# clock buffer in sar_core, 10 ns to decide at the slow corner (the specification's limit) and 1 ns
# through the SR latch and output buffer. It changes only after cmp_clk rises.
set_input_delay -clock cmp_clk -max 12 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0 [get_ports cmp]

# Bottom plates
# trk and the plate bits switch at the falling edge and the DAC settles in the low half. It needs
# 27 ns after its drivers switch, so they must reach sar_core within 4 ns of the edge. tsw falls at
# the rising edge and gets the same 4 ns.
set plate_outputs [get_ports {trk dacp[*] dacn[*]}]
set_output_delay {*}$outside -max 27.25 $plate_outputs
set_output_delay {*}$outside -min 0 $plate_outputs
set_output_delay {*}$outside -clock_fall -max 27.25 [get_ports tsw]
set_output_delay {*}$outside -clock_fall -min 0 [get_ports tsw]

# bias_en follows en straight through and is only held to the bus's timing
set_output_delay {*}$outside -max 20 [get_ports bias_en]
set_output_delay {*}$outside -min 0 [get_ports bias_en]
