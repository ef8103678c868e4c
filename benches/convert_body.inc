* Whole circuit with the logic co-simulated, shared by the whole-circuit benches

.include ../spice/sar_core.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references, each through 50 Ohm
vrefp_source vrefp_source 0 1.5
vcm_source vcm_source 0 0.9
vrefn_source vrefn_source 0 0.3
rrefp vrefp_source vrefp 50
rcm vcm_source vcm 50
rrefn vrefn_source vrefn 50

* input, 1 kOhm a side from the level sources
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k

* 16 MHz clock with 1 ns edges, reset, and en before the edge at en_edge, which each run's level
* include sets
vclk clk 0 pulse(0 {vddd} 10n 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
ven en 0 pwl(0 0 {en_edge-30e-9} 0 {en_edge-29e-9} {vddd})

* logic, co-simulated in Icarus. Each deck defines logic_model, whose sim_args carry the
* calibration counts that the shim writes before en, and drives start (vstart).
abridge_in [clk rst_n en start cmp_logic] [d_clk d_rst_n d_en d_start d_cmp] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
alogic [d_clk d_rst_n d_en d_start d_cmp] [d_trk d_tsw d_dacp9 d_dacp8 d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0 d_dacn9 d_dacn8 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0 d_cmp_clk d_bias_en] logic_model
abridge_out [d_trk d_tsw d_dacp9 d_dacp8 d_dacp7 d_dacp6 d_dacp5 d_dacp4 d_dacp3 d_dacp2 d_dacp1 d_dacp0 d_dacn9 d_dacn8 d_dacn7 d_dacn6 d_dacn5 d_dacn4 d_dacn3 d_dacn2 d_dacn1 d_dacn0 d_cmp_clk d_bias_en] [l_trk l_tsw l_dacp9 l_dacp8 l_dacp7 l_dacp6 l_dacp5 l_dacp4 l_dacp3 l_dacp2 l_dacp1 l_dacp0 l_dacn9 l_dacn8 l_dacn7 l_dacn6 l_dacn5 l_dacn4 l_dacn3 l_dacn2 l_dacn1 l_dacn0 l_cmp_clk l_bias_en] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)

* the logic's output cells, on vddd
xout_trk l_trk 0 0 vddd vddd trk sky130_fd_sc_hd__buf_2
xout_tsw l_tsw 0 0 vddd vddd tsw sky130_fd_sc_hd__buf_2
xout_dacp9 l_dacp9 0 0 vddd vddd dacp9 sky130_fd_sc_hd__buf_2
xout_dacp8 l_dacp8 0 0 vddd vddd dacp8 sky130_fd_sc_hd__buf_2
xout_dacp7 l_dacp7 0 0 vddd vddd dacp7 sky130_fd_sc_hd__buf_2
xout_dacp6 l_dacp6 0 0 vddd vddd dacp6 sky130_fd_sc_hd__buf_2
xout_dacp5 l_dacp5 0 0 vddd vddd dacp5 sky130_fd_sc_hd__buf_2
xout_dacp4 l_dacp4 0 0 vddd vddd dacp4 sky130_fd_sc_hd__buf_2
xout_dacp3 l_dacp3 0 0 vddd vddd dacp3 sky130_fd_sc_hd__buf_2
xout_dacp2 l_dacp2 0 0 vddd vddd dacp2 sky130_fd_sc_hd__buf_2
xout_dacp1 l_dacp1 0 0 vddd vddd dacp1 sky130_fd_sc_hd__buf_2
xout_dacp0 l_dacp0 0 0 vddd vddd dacp0 sky130_fd_sc_hd__buf_2
xout_dacn9 l_dacn9 0 0 vddd vddd dacn9 sky130_fd_sc_hd__buf_2
xout_dacn8 l_dacn8 0 0 vddd vddd dacn8 sky130_fd_sc_hd__buf_2
xout_dacn7 l_dacn7 0 0 vddd vddd dacn7 sky130_fd_sc_hd__buf_2
xout_dacn6 l_dacn6 0 0 vddd vddd dacn6 sky130_fd_sc_hd__buf_2
xout_dacn5 l_dacn5 0 0 vddd vddd dacn5 sky130_fd_sc_hd__buf_2
xout_dacn4 l_dacn4 0 0 vddd vddd dacn4 sky130_fd_sc_hd__buf_2
xout_dacn3 l_dacn3 0 0 vddd vddd dacn3 sky130_fd_sc_hd__buf_2
xout_dacn2 l_dacn2 0 0 vddd vddd dacn2 sky130_fd_sc_hd__buf_2
xout_dacn1 l_dacn1 0 0 vddd vddd dacn1 sky130_fd_sc_hd__buf_2
xout_dacn0 l_dacn0 0 0 vddd vddd dacn0 sky130_fd_sc_hd__buf_2
xout_cmp_clk l_cmp_clk 0 0 vddd vddd cmp_clk sky130_fd_sc_hd__buf_2
xout_bias_en l_bias_en 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2

* the logic's input cell loads the comparator
xin_cmp cmp 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__buf_1

* analog top
xcore vinp vinn vrefp vcm vrefn trk tsw dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8 dacp9 dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dacn9 cmp_clk bias_en cmp vdda 0 sar_core

* KLU ran this deck 1.4 times faster than the default solver, with the same codes. The step is
* left to the truncation error control, up to 5 ns in the quiet halves.
.options klu
.tran 5n {t_last+150n}

* mean analog supply current over whole conversions
.meas tran ivdda_mean avg i(vdda) from={t_first} to={t_last}
.meas tran ivdda_ua param='-ivdda_mean*1e6'
