* Comparator input offset, found by bisection within one mismatch sample

.include ../spice/sar_cdac.spice
.include ../spice/sar_topsw.spice
.include ../spice/sar_bias.spice
.include ../spice/sar_comparator.spice

* Every trial starts from the same low decision, so the latch's memory of its last decision is
* the same in each, and alterparam and reset keep the sample's mismatch between trials.
* offset_mv is v(inp) - v(inn) at the flip, the mean of the two bracketing trials. In the core inp
* is top_n. offset_lsb is the same in LSB at the comparator input, with the attenuation from .ac.
* The search prints no offset unless it saw both decisions within -32 mV to +32 mV of plate drive.

* A decision lasts tens of ps and rests on a few mV across 2 V nodes. With
* the default reltol the time step alone flipped decisions at ss and 1.98 V.
.options reltol=1e-4

.param drive=0
.param big=0.25

* Input common mode. The bottom plates sit at input_cm while the top plates are
* held at vcm, so the comparator inputs end near 0.9 - 0.954 (input_cm - 0.9),
* as in a conversion of an input off centre.
.param input_cm=0.9

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 50
ven ensrc 0 {vdd}
ren ensrc en 1k

* bias
xbias en nbias vdda 0 sar_bias

* system clock on vddd, buffered onto vdda as cmp_clk
vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 30.25n 62.5n)
rclk clksrc clkin 100
xclkbuf clkin 0 0 vdda vdda cmpclk sky130_fd_sc_hd__buf_2

* top-plate switches, on for the reset phase as in the converter
* Their dc value of 0 leaves the top plates floating for the .ac run.
vtsw tswsrc 0 dc 0 pwl(0 {vdd} 62.5n {vdd} 63.5n 0)
rtsw tswsrc tsw 100
xtopp topp vcm tsw vdda 0 sar_topsw
xtopn topn vcm tsw vdda 0 sar_topsw

* 1 TOhm to vcm gives the floating top plates an operating point for the .ac run
rtopp topp vcm 1e12
rtopn topn vcm 1e12

* bottom plates, each side's ten driven together through 200 Ohm
vbp bpsrc 0 dc 0.9 ac 0.5 pwl(0 {input_cm} 72n {input_cm} 73n 0.9 100n 0.9 101n {0.9-big}
+ 160n {0.9-big} 161n {0.9+drive/2})
vbn bnsrc 0 dc 0.9 ac -0.5 pwl(0 {input_cm} 72n {input_cm} 73n 0.9 100n 0.9 101n {0.9+big}
+ 160n {0.9+big} 161n {0.9-drive/2})
rbp bpsrc bp 200
rbn bnsrc bn 200
xdacp topp bp bp bp bp bp bp bp bp bp bp 0 sar_cdac
xdacn topn bn bn bn bn bn bn bn bn bn bn 0 sar_cdac

* comparator, loaded by a logic input on vddd
xcmp topp topn cmpclk out nbias vdda 0 sar_comparator
xload out 0 0 vddd vddd outb sky130_fd_sc_hd__inv_1

.control
save v(topp) v(topn) v(out) v(vdda)

* top-plate attenuation, bottom plates to top plates with the latch in reset
ac lin 1 1meg 1meg
let atten = real(v(topp) - v(topn))
let lsb_in = 2.34375m*atten
setplot const
let atten = ac1.atten
let lsb_in = ac1.lsb_in

* search state: the bracket of bottom-plate drive, the comparator input at each end, and
* whether a trial has decided each way
let last_input = 0
let last_high = 0
let drive_low = -32m
let drive_high = 32m
let input_low = 0
let input_high = 0
let seen_low = 0
let seen_high = 0
let trial_drive = 0
let step = 0

* Ten trials bisect the bracket. An end that no trial reached keeps its starting drive, so the
* search counts as bracketed only when both decisions were seen.
* The measures are quiet, so that only the figures below are printed.
while step lt 10
  let trial_drive = (drive_low + drive_high)/2
  alterparam drive = $&trial_drive
  reset
  tran 0.5n 210n
  let input_diff = v(topp) - v(topn)
  meas tran trial_input find input_diff at=187n > /dev/null
  meas tran trial_out find v(out) at=205n > /dev/null
  let const.last_input = trial_input
  let const.last_high = trial_out gt 0.5*v(vdda)[0]
  setplot const
  if last_high
    let drive_high = trial_drive
    let input_high = last_input
    let seen_high = 1
  else
    let drive_low = trial_drive
    let input_low = last_input
    let seen_low = 1
  end
  let step = step + 1
end
let bracketed = seen_low and seen_high

* figures, or none when the search found no flip
print atten
if bracketed
  let offset_mv = 1e3*(input_low + input_high)/2
  let offset_lsb = (input_low + input_high)/2/lsb_in
  let offset_abs_lsb = abs(offset_lsb)
  let resolution_lsb = (input_high - input_low)/lsb_in
  print offset_mv
  print resolution_lsb
  print offset_lsb
  print offset_abs_lsb
else
  echo "offset search: no flip between -32 mV and +32 mV of drive, so no offset is printed"
end
.endc

.end
