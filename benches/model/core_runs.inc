* Weights, track time constants and DAC settling of the analog top, one circuit for all three

* model/model_blocks.py places this after the analog top, which it writes out at the top level
* with a 1 mOhm test resistor (rcm_p0 .. rcm_n9) in series with each driver's vcm. Zero-volt
* sources there stalled KLU in the transient, and 1 mOhm is under 1e-5 of the vcm switch.

* How the figures are found
* op        the comparator's preamplifier tail, a net that only the extracted comparator has
* weights   Every driver sits in the first state of a conversion, as in the weights bench, and
*           an ac current goes into top_p and out of top_n at 100 kHz. By reciprocity the real
*           current in test resistor k is the charge ratio a_k that a +1 in series with it gives
*           the floating top plate, so one .ac run yields all twenty:
*             wk_lsb = 512 (a_pk + a_nk) / sum_j (a_pj + a_nj), wpk_lsb and wnk_lsb alike
*           csample_ff is the array of one side, the sum of those currents over j omega v(top),
*           the mean of both sides.
* track     trk and tsw high, both inputs at 0.3, 0.9 and 1.5 V, a differential ac drive of 1
*           at 1 MHz. y is the track bench's probe (each bottom plate less its top plate,
*           weighted by design units, p less n). Its phase lag over omega is the lag of the
*           samples behind a slow input, which the track bench's area measure also gives.
* settling  The logic's edges reach the top through its output cells, the control buffers and
*           the break-before-make decode, as in the settling bench, but one capacitor switches
*           at each falling edge (125 ns + 62.5 ns (9 - k)) in the signs of a conversion near
*           zero. vd is read at the step, at the decision (31.25 ns later plus the clock path's
*           delay, measured on one cmp_clk pulse before the top plates float) and 62.5 ns after
*           the step, just before the next one:
*             uk_lsb = (settled - decided) / (settled - before) * W_k
*           with W_k of the design units. The comparator stays in reset after its one pulse.
*           Its decisions would fire the latch between the readings, which makes a transient
*           run three times as long. The settling bench reads every uk at the same clock phase,
*           which cancels that kickback, so the two agree.

* Every operating point of this deck ends in gmin stepping, so the direct attempt before it is skipped
.options klu noopiter

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0

* references, each through 50 Ohm
vrefp_source vrefp_source 0 1.5
vcm_source vcm_source 0 0.9
vrefn_source vrefn_source 0 0.3
rrefp vrefp_source vrefp 50
rcm vcm_source vcm 50
rrefn vrefn_source vrefn 50

* inputs through 1 kOhm, at mid-scale but in the track runs
vinp_source vinp_source 0 dc 0.9 ac 0
vinn_source vinn_source 0 dc 0.9 ac 0
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k

* ac test currents into the top plates
itop_p 0 top_p dc 0 ac 0
itop_n 0 top_n dc 0 ac 0

* 1 TOhm to vcm gives the floating top plates an operating point and nothing else
rtop_p top_p vcm 1e12
rtop_n top_n vcm 1e12

* the logic's outputs, 0.2 ns edges on vddd
* The dc values are the weights state but for tsw, whose dc value stays the transient's start.
vl_cmp_clk l_cmp_clk 0 dc 0 pwl(0 0 10n 0 10.2n {vddd} 41.25n {vddd} 41.45n 0)
vl_tsw l_tsw 0 dc {vddd} pwl(0 {vddd} 62.5n {vddd} 62.7n 0)
vl_trk l_trk 0 dc 0
vl_bias_en l_bias_en 0 {vddd}
vl_dacp9 l_dacp9 0 dc 0 pwl(0 0 125n 0 125.2n {vddd})
vl_dacn9 l_dacn9 0 0
vl_dacp8 l_dacp8 0 0
vl_dacn8 l_dacn8 0 dc 0 pwl(0 0 187.5n 0 187.7n {vddd})
vl_dacp7 l_dacp7 0 0
vl_dacn7 l_dacn7 0 dc 0 pwl(0 0 250n 0 250.2n {vddd})
vl_dacp6 l_dacp6 0 0
vl_dacn6 l_dacn6 0 dc 0 pwl(0 0 312.5n 0 312.7n {vddd})
vl_dacp5 l_dacp5 0 0
vl_dacn5 l_dacn5 0 dc 0 pwl(0 0 375n 0 375.2n {vddd})
vl_dacp4 l_dacp4 0 dc 0 pwl(0 0 437.5n 0 437.7n {vddd})
vl_dacn4 l_dacn4 0 0
vl_dacp3 l_dacp3 0 0
vl_dacn3 l_dacn3 0 dc 0 pwl(0 0 500n 0 500.2n {vddd})
vl_dacp2 l_dacp2 0 dc 0 pwl(0 0 562.5n 0 562.7n {vddd})
vl_dacn2 l_dacn2 0 0
vl_dacp1 l_dacp1 0 dc 0 pwl(0 0 625n 0 625.2n {vddd})
vl_dacn1 l_dacn1 0 0
vl_dacp0 l_dacp0 0 0
vl_dacn0 l_dacn0 0 dc 0 pwl(0 0 687.5n 0 687.7n {vddd})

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

.control
compose units values 0.66 1 2 3 6 12 24 45 86 162
let design_w = 512*units/(mean(units)*10)

* supplies and the extracted-only net
op
let supply_d = v(vddd)
let preamp_tail_v = v(xcmp.xpreamp_tail)
setplot const
let supply_d = op1.supply_d
let preamp_tail_v = op1.preamp_tail_v

* weights
* Each test current is read as a few nV across its 1 mOhm, and the vcm node swings with the total
* current through its 50 Ohm. At ss_cold sample 4 that common swing cost the difference its
* precision and w0 read 0.67 LSB, so the vcm feed is shorted for this run alone. The weights are
* ratios, which the common 50 Ohm never changes.
alter rcm resistance=1u
alter vl_tsw dc=0
alter itop_p acmag=1
alter itop_n acmag=-1
ac lin 1 100k 100k
let a_p = vector(10)
let a_n = vector(10)
let total_p = 0
let total_n = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  let current_p = (v(cm_p$k) - v(vcm))/1m
  let current_n = (v(cm_n$k) - v(vcm))/1m
  let a_p[$k] = real(current_p)
  let a_n[$k] = -real(current_n)
  let total_p = total_p + current_p
  let total_n = total_n + current_n
end
let omega = 2*pi*100e3
let csample_ff = 0.5*(mag(total_p)/mag(v(top_p)) + mag(total_n)/mag(v(top_n)))/omega*1e15
let w = 512*(a_p + a_n)/(mean(a_p + a_n)*10)
let wp = 512*a_p/(mean(a_p)*10)
let wn = 512*a_n/(mean(a_n)*10)
setplot const
let w = ac1.w
let wp = ac1.wp
let wn = ac1.wn
let csample_ff = ac1.csample_ff
alter itop_p acmag=0
alter itop_n acmag=0
alter rcm resistance=50

* track time constants
alter vl_trk dc=$&supply_d
alter vl_tsw dc=$&supply_d
let tau = vector(3)
let index = 0
foreach level 0.3 0.9 1.5
  alter vinp_source dc=$level
  alter vinn_source dc=$level
  alter vinp_source acmag=0.5
  alter vinn_source acmag=-0.5
  ac lin 1 1meg 1meg
  let y = -(v(top_p) - v(top_n))
  foreach k 0 1 2 3 4 5 6 7 8 9
    let y = y + const.units[$k]*(v(bot_p$k) - v(bot_n$k))/(mean(const.units)*10)
  end
  let const.tau[const.index] = -ph(y)/(2*pi*1e6)*1e9
  setplot const
  let index = index + 1
end
alter vinp_source dc=0.9
alter vinn_source dc=0.9
alter vinp_source acmag=0
alter vinn_source acmag=0
alter vl_trk dc=0

* settling
save v(vdda) v(top_p) v(top_n) v(cmp_clk_a) v(xcmp.xpreamp_tail)
tran 2n 751n
let half = 0.5*v(vdda)[0]
let vd = v(top_p) - v(top_n)
meas tran clock_at when v(cmp_clk_a)=$&half rise=1 > /dev/null
let clock_delay = clock_at - 10n
let lag = vector(10)
let delta = vector(10)
foreach k 0 1 2 3 4 5 6 7 8 9
  let t_step = 125n + 62.5n*(9 - $k)
  let t_decide = t_step + 31.25n + clock_delay
  let t_settled = t_step + 62.5n
  meas tran before find vd at=$&t_step > /dev/null
  meas tran decided find vd at=$&t_decide > /dev/null
  meas tran settled find vd at=$&t_settled > /dev/null
  let delta[$k] = settled - before
  let lag[$k] = settled - decided
  unlet before decided settled
end
let u = lag/delta*const.design_w

* print each under its own name
foreach k 0 1 2 3 4 5 6 7 8 9
  let w{$k}_lsb = const.w[$k]
  let wp{$k}_lsb = const.wp[$k]
  let wn{$k}_lsb = const.wn[$k]
  let u{$k}_lsb = u[$k]
end
let tau_0p3 = const.tau[0]
let tau_0p9 = const.tau[1]
let tau_1p5 = const.tau[2]
let clock_delay_ns = clock_delay*1e9
let csample_ff = const.csample_ff
let preamp_tail_v = const.preamp_tail_v
print preamp_tail_v
print csample_ff
print w0_lsb w1_lsb w2_lsb w3_lsb w4_lsb w5_lsb w6_lsb w7_lsb w8_lsb w9_lsb
print wp0_lsb wp1_lsb wp2_lsb wp3_lsb wp4_lsb wp5_lsb wp6_lsb wp7_lsb wp8_lsb wp9_lsb
print wn0_lsb wn1_lsb wn2_lsb wn3_lsb wn4_lsb wn5_lsb wn6_lsb wn7_lsb wn8_lsb wn9_lsb
print tau_0p3 tau_0p9 tau_1p5
print clock_delay_ns
print u0_lsb u1_lsb u2_lsb u3_lsb u4_lsb u5_lsb u6_lsb u7_lsb u8_lsb u9_lsb
.endc
