* DAC settling: each capacitor stepped through its own driver, read at the next decision

.include ../spice/sar_core.spice

* How the figures are found
* The analog top runs as in a conversion, with the logic's edges on vddd through its
* output cells, so every step passes the real control buffers and decode, and every
* decision instant comes through the clock buffer. tsw falls at 62.5 ns and the top
* plates float from then on. Capacitor k switches at a falling edge of the clock
* (156.25 ns + 125 ns (9 - k)), and the differential top-plate voltage vd is read
* where cmp_clk crosses half supply at the next rising edge, 31.25 ns later (the
* decision) and at the one after (settled). The signs follow a conversion of an input
* near zero, so the top plates stay near vcm, and every step moves one side to vrefp
* and the other to vrefn.
*   uk_lsb    the part of step k still unsettled at the decision, in LSB, taking the
*             step (vd settled less vd before it) as W_k. Positive where the top
*             plates lag the step.
*   tauk_ns   time constant of the slower of capacitor k's two bottom plates, from
*             90 % to 99 % of its swing
*   settle_ratio  the worst |uk| / (q(k-1) / 2) over k = 2 to 9, with W_k and the
*             margins q of the array's own units, which the weights bench confirms.
*             Capacitor 1 is left out, since the decision after it (d_0) has no margin
*             to spend, and u1 adds straight to the code's rounding error.
* Steps are not read as weights here. The top plates' load changes with their voltage
* (the preamplifier's Miller capacitance is largest at balance), so steps at the top
* plates differ from the weights by about 1 %. Decisions are unaffected, since each
* only asks on which side of balance the charge lies.

.options klu

* The default reltol is kept, since against reltol = 1e-5 with a 0.1 ns step every
* uk moved by less than 0.03 LSB and the run took 10 minutes.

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

* inputs at mid-scale through 1 kOhm, their switches off
vin_source vin_source 0 0.9
rinp vin_source vinp 1k
rinn vin_source vinn 1k

* the logic's outputs, 0.2 ns edges on vddd
* cmp_clk follows clk (rising at 0 + m 62.5 ns), and the dac bits change at its falling edges.
vl_cmp_clk l_cmp_clk 0 pulse(0 {vddd} 0 0.2n 0.2n 31.05n 62.5n)
vl_tsw l_tsw 0 pwl(0 {vddd} 62.5n {vddd} 62.7n 0)
vl_trk l_trk 0 0
vl_bias_en l_bias_en 0 {vddd}
vl_dacp9 l_dacp9 0 pwl(0 0 156.25n 0 156.45n {vddd})
vl_dacn9 l_dacn9 0 0
vl_dacp8 l_dacp8 0 0
vl_dacn8 l_dacn8 0 pwl(0 0 281.25n 0 281.45n {vddd})
vl_dacp7 l_dacp7 0 0
vl_dacn7 l_dacn7 0 pwl(0 0 406.25n 0 406.45n {vddd})
vl_dacp6 l_dacp6 0 0
vl_dacn6 l_dacn6 0 pwl(0 0 531.25n 0 531.45n {vddd})
vl_dacp5 l_dacp5 0 0
vl_dacn5 l_dacn5 0 pwl(0 0 656.25n 0 656.45n {vddd})
vl_dacp4 l_dacp4 0 pwl(0 0 781.25n 0 781.45n {vddd})
vl_dacn4 l_dacn4 0 0
vl_dacp3 l_dacp3 0 0
vl_dacn3 l_dacn3 0 pwl(0 0 906.25n 0 906.45n {vddd})
vl_dacp2 l_dacp2 0 pwl(0 0 1031.25n 0 1031.45n {vddd})
vl_dacn2 l_dacn2 0 0
vl_dacp1 l_dacp1 0 pwl(0 0 1156.25n 0 1156.45n {vddd})
vl_dacn1 l_dacn1 0 0
vl_dacp0 l_dacp0 0 0
vl_dacn0 l_dacn0 0 pwl(0 0 1281.25n 0 1281.45n {vddd})

* the logic's output cells
xout_trk l_trk 0 0 vddd vddd trk sky130_fd_sc_hd__buf_2
xout_tsw l_tsw 0 0 vddd vddd tsw sky130_fd_sc_hd__buf_2
xout_cmp_clk l_cmp_clk 0 0 vddd vddd cmp_clk sky130_fd_sc_hd__buf_2
xout_bias_en l_bias_en 0 0 vddd vddd bias_en sky130_fd_sc_hd__buf_2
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

* the logic's input cell loads the comparator
xin_cmp cmp 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__buf_1

* analog top
xcore vinp vinn vrefp vcm vrefn trk tsw dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8 dacp9 dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dacn9 cmp_clk bias_en cmp vdda 0 sar_core

.control
save v(vdda) v(xcore.top_p) v(xcore.top_n) v(xcore.cmp_clk_a)
+ v(xcore.bot_p0) v(xcore.bot_p1) v(xcore.bot_p2) v(xcore.bot_p3) v(xcore.bot_p4)
+ v(xcore.bot_p5) v(xcore.bot_p6) v(xcore.bot_p7) v(xcore.bot_p8) v(xcore.bot_p9)
+ v(xcore.bot_n0) v(xcore.bot_n1) v(xcore.bot_n2) v(xcore.bot_n3) v(xcore.bot_n4)
+ v(xcore.bot_n5) v(xcore.bot_n6) v(xcore.bot_n7) v(xcore.bot_n8) v(xcore.bot_n9)
tran 2n 1380n

let half = 0.5*v(vdda)[0]
let vd = v(xcore.top_p) - v(xcore.top_n)

* vd at the decisions of rising edges 2 to 22
* The measures are quiet, so that only the figures below are printed. A measure that
* fails leaves no vector, so the line after it stops the run.
let level = vector(23)
let edge = 2
while edge le 22
  let rise_count = edge + 1
  meas tran level_at find vd when v(xcore.cmp_clk_a)=$&half rise=$&rise_count > /dev/null
  let level[edge] = level_at
  unlet level_at
  let edge = edge + 1
end

* decision_window_ns: the dac logic edge of capacitor 9 to its decision
meas tran decision_at when v(xcore.cmp_clk_a)=$&half rise=4 > /dev/null
let decision_window_ns = (decision_at - 156.35n)*1e9

* design weights
compose units values 0.66 1 2 3 6 12 24 45 86 162
let w = 512*units/(mean(units)*10)

* steps and their unsettled parts
let delta = vector(10)
let lag = vector(10)
foreach k 0 1 2 3 4 5 6 7 8 9
  let window = 9 - $k
  let before = level[2 + 2*window]
  let decided = level[3 + 2*window]
  let settled = level[4 + 2*window]
  let delta[$k] = settled - before
  let lag[$k] = settled - decided
end
let u = lag/delta*w

* redundancy margins and the settling ratio
let q = vector(10)
let below = 0
let k = 1
while k lt 10
  let below = below + w[k-1]
  let q[k] = w[0] + below - w[k]
  let k = k + 1
end
let settle_ratio = abs(u[2])/(q[1]/2)
let k = 3
while k lt 10
  let ratio = abs(u[k])/(q[k-1]/2)
  if ratio gt settle_ratio
    let settle_ratio = ratio
  end
  let k = k + 1
end

* time constants of the bottom plates, 90 % to 99 % of the 0.6 V swing
let tau = vector(10)
foreach k 0 1 2 3 4 5 6 7 8 9
  let window = 9 - $k
  let t_step = 156.25n + 125n*window
  let direction = delta[$k]/abs(delta[$k])
  let p90 = 0.9 + 0.54*direction
  let p99 = 0.9 + 0.594*direction
  let n90 = 0.9 - 0.54*direction
  let n99 = 0.9 - 0.594*direction
  meas tran p90_at when v(xcore.bot_p$k)=$&p90 cross=1 td=$&t_step > /dev/null
  meas tran p99_at when v(xcore.bot_p$k)=$&p99 cross=1 td=$&t_step > /dev/null
  meas tran n90_at when v(xcore.bot_n$k)=$&n90 cross=1 td=$&t_step > /dev/null
  meas tran n99_at when v(xcore.bot_n$k)=$&n99 cross=1 td=$&t_step > /dev/null
  let tau_p = (p99_at - p90_at)/ln(10)
  let tau_n = (n99_at - n90_at)/ln(10)
  let tau[$k] = tau_p
  if tau_n gt tau_p
    let tau[$k] = tau_n
  end
  unlet p90_at p99_at n90_at n99_at
end

* print each under its own name
foreach k 0 1 2 3 4 5 6 7 8 9
  let u{$k}_lsb = u[$k]
  let tau{$k}_ns = tau[$k]*1e9
end
print decision_window_ns
print tau0_ns tau1_ns tau2_ns tau3_ns tau4_ns tau5_ns tau6_ns tau7_ns tau8_ns tau9_ns
print u0_lsb u1_lsb u2_lsb u3_lsb u4_lsb u5_lsb u6_lsb u7_lsb u8_lsb u9_lsb
print settle_ratio
.endc

.end
