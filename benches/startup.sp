* Bias start-up, preamplifier tail current after an enable edge and after a supply ramp

.include ../spice/sar_bias.spice
.include ../spice/sar_preamp.spice
.include ../spice/sar_latch.spice

* Each case has its own bias, preamplifier and latch:
*   enable  supply up, en rises at 1 us
*   ramp    vdda ramps from 0 to vdd in 100 us with en high
* The preamplifier's own supply source carries the tail current.
*   ready_en_us  en through half supply to the last time the current lay
*                more than 5 % from its value at the end of the run
*   ready_rp_us  the same from the end of the ramp, 0 if it settled earlier
*   ready_us     the worse of the two

* enable case
vddaen vddaen 0 {vdd}
vpreen vpreen 0 {vdd}
ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensrc en 1k
xbiasen en nbiasen vddaen 0 sar_bias

* ramp case
* en follows the supply, as from a buffer on vdda with its input high
vddarp vddarp 0 pwl(0 0 100u {vdd})
vprerp vprerp 0 pwl(0 0 100u {vdd})
renrp vddarp enrp 1k
xbiasrp enrp nbiasrp vddarp 0 sar_bias

* preamplifier inputs at vcm through the top-plate capacitance
vcm vcm 0 0.9
rinpen vcm inpen 1k
rinnen vcm innen 1k
cinpen inpen 0 3.2p
cinnen innen 0 3.2p
rinprp vcm inprp 1k
rinnrp vcm innrp 1k
cinprp inprp 0 3.2p
cinnrp innrp 0 3.2p

* preamplifiers, each loaded by a latch in reset
xpreen inpen innen prepen prenen nbiasen vpreen 0 sar_preamp
xlatchen prepen prenen 0 outen vddaen 0 sar_latch
xprerp inprp innrp preprp prenrp nbiasrp vprerp 0 sar_preamp
xlatchrp preprp prenrp 0 outrp vddarp 0 sar_latch

.control
save time i(vpreen) i(vprerp) v(en) v(vddaen)
tran 1n 106u 0 5n

let ien = -i(vpreen)
let irp = -i(vprerp)
meas tran ien_final find ien at=106u
meas tran irp_final find irp at=106u
let half = 0.5*v(vddaen)[0]
meas tran en_edge when v(en)=$&half rise=1

* last time each current lay outside its band
let outside_en = abs(ien/ien_final - 1) gt 0.05
let outside_rp = abs(irp/irp_final - 1) gt 0.05
let last_en = vecmax(time*outside_en)
let last_rp = vecmax(time*outside_rp)

let ready_en_us = (last_en - en_edge)*1e6
let ready_rp_us = (last_rp - 100u)*1e6
let ready_rp_us = (ready_rp_us + abs(ready_rp_us))/2
let settled_in_ramp_us = last_rp*1e6
let ready_us = (ready_en_us + ready_rp_us + abs(ready_en_us - ready_rp_us))/2
let itail_ua = ien_final*1e6

print itail_ua
print settled_in_ramp_us
print ready_en_us ready_rp_us
print ready_us
.endc

.end
