* Comparator input-referred noise in LSB at the comparator input, a .noise estimate

.include ../spice/sar_cdac.spice
.include ../spice/sar_bias.spice
.include ../spice/sar_comparator.spice

* How the figure is estimated
* Devices are silent in a transient, so the preamplifier's share comes from
* .noise with the latch in reset (cmp_clk low) as its load.
*  preamp_lsb  differential output noise at prep/pren from 244 Hz to 100 GHz,
*              over the low-frequency gain from the comparator input. The
*              preamplifier's own output pole sets the band, since the latch
*              integrates for only tens of ps.
*  latch_lsb   a hand estimate, not .noise. The StrongARM input pair
*              integrates its channel noise onto left/right until the
*              cross-coupled pair turns on, which gives
*              4kT gamma / (gm/Id Cp Vt) at the latch input, over the
*              preamplifier gain. The parts are taken low so that the term
*              errs high: gm/Id at the start of evaluation is about 6 at tt
*              and 3.4 at ff_hot, left/right charge like 2.5 fF, and the
*              cross-coupled nmos turns on once they have fallen about 0.6 V.
*  noise_lsb   the two added in power, in LSB at the comparator input. That
*              LSB is 2.34375 mV times the top plate's attenuation, which
*              the .ac run measures from the bottom plates to the top plates.
* 244 Hz is one over the model's record of 4,096 conversions at 1 MS/s.
* Slower noise is a drifting offset within that record.

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 50 noisy=0
ven ensrc 0 {vdd}
ren ensrc en 1k noisy=0

* bias
xbias en nbias vdda 0 sar_bias

* cmp_clk held low through its buffer
vclk clkin 0 0
xclkbuf clkin 0 0 vdda vdda cmpclk sky130_fd_sc_hd__buf_2

* test input on the p-side bottom plates, n side at vcm
* Bench resistors are noiseless so that only the comparator's noise counts.
vin bpsrc vcm dc 0 ac 1
rbp bpsrc bp 200 noisy=0
rbn vcm bn 200 noisy=0
xdacp topp bp bp bp bp bp bp bp bp bp bp 0 sar_cdac
xdacn topn bn bn bn bn bn bn bn bn bn bn 0 sar_cdac

* top plates float during a conversion
* 1 TOhm to vcm gives them their operating point and nothing else. The open top
* switches are left out: at ff_hot their junction leakage outweighs the 1 TOhm
* and moves the operating point off vcm. Their capacitance would lower the
* attenuation by under 1 %, so the figure errs less than 1 % low.
rtopp topp vcm 1e12 noisy=0
rtopn topn vcm 1e12 noisy=0

* comparator, loaded by a logic input on vddd
xcmp topp topn cmpclk out nbias vdda 0 sar_comparator
xload out 0 0 vddd vddd outb sky130_fd_sc_hd__inv_1

* poly check
* A load-sized high-po resistor on its own, to show that the poly makes
* thermal noise in .noise (poly_noise_ratio near 1).
ipoly 0 poly dc 1u
vpolyin polyin 0 dc 0 ac 1
rpolyin polyin poly 1e12 noisy=0
xpoly poly 0 0 sky130_fd_pr__res_high_po_0p35 l=26

* circuit temperature in kelvin
btemp kelvin 0 v={temper + 273.15}
rtemp kelvin 0 1k noisy=0

.control
* KLU breaks .noise
option sparse

* latch parts, LSB and Boltzmann's constant
let gamma_latch = 1
let gmid_latch = 3.4
let cp_latch = 2.5f
let vt_latch = 0.6
let lsb = 2.34375m
let kboltz = 1.380649e-23

op
let tk = v(kelvin)
let rpoly = v(poly) / 1u

* top-plate attenuation and preamplifier gain
ac lin 1 1k 1k
let topdiff = v(topp) - v(topn)
let prediff = v(xcmp.prep) - v(xcmp.pren)
let atten = mag(topdiff)
let gain = mag(prediff) / atten

noise v(poly) vpolyin lin 1 1meg 1meg
let poly_noise_ratio = onoise_spectrum^2 / (4*kboltz*op1.tk*op1.rpoly)

noise v(xcmp.prep, xcmp.pren) vin dec 20 244 100G
let gain = ac1.gain
let atten = ac1.atten
* onoise_total is already rms
let preamp_v = onoise_total / gain
let latch_v = sqrt(4*kboltz*op1.tk*gamma_latch / (gmid_latch*cp_latch*vt_latch)) / gain

let lsb_in = lsb * atten
let preamp_lsb = preamp_v / lsb_in
let latch_lsb = latch_v / lsb_in
let noise_lsb = sqrt(preamp_lsb^2 + latch_lsb^2)
let noise_uv = noise_lsb * lsb_in * 1e6

print atten gain
print noise1.poly_noise_ratio
print preamp_lsb latch_lsb
print noise_uv
print noise_lsb
.endc

.end
