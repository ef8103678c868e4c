* Bias start-up, comparator tail current after an enable edge and after a supply ramp

.include ../spice/sar_bias.spice
.include ../spice/sar_comparator.spice

* Three copies of the bias and comparator. Each comparator has its own supply source, and with
* its clock low the latch is in reset and draws no current, so that source carries the
* preamplifier tail current whether the comparator is a schematic or extracted.
*   run     bias supply up and en high from the start, set into its running state by a .nodeset
*           on its own bias nodes; its current at the end of the run is the target
*   enable  bias supply up, en rises at 1 us
*   ramp    vdda ramps from 0 to vdd in 100 us with en high
* Each case is timed to the last time its current lay more than 5 % from the target.
*   ready_en_us  from en through half supply
*   ready_rp_us  from the end of the ramp, 0 if it settled during the ramp
*   ready_us     the slower case
* A case still outside the band at the end of the run reads the run's length, 106 us. Every
* case reads it too when the target is under 1 uA, since a running copy that did not run would
* match a copy stuck at zero current.

* The comparator supplies of the first two copies rise in 100 ns from zero. From a DC start
* the operating point left the set-reset latch at its metastable point, drawing over 100 uA
* until a time step happened to tip it, which was after en at ff_hot.

* running copy
vddarun vddarun 0 {vdd}
vcmprun vcmprun 0 pwl(0 0 100n {vdd})
xbiasrun vddarun nbiasrun vddarun 0 sar_bias
.nodeset v(nbiasrun)=0.69 v(xbiasrun.pbias)={vdd-1.1}

* enable case
vddaen vddaen 0 {vdd}
vcmpen vcmpen 0 pwl(0 0 100n {vdd})
ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensrc en 1k
xbiasen en nbiasen vddaen 0 sar_bias

* ramp case
* en follows the supply, as from a buffer on vdda with its input high
vddarp vddarp 0 pwl(0 0 100u {vdd})
vcmprp vcmprp 0 pwl(0 0 100u {vdd})
renrp vddarp enrp 1k
xbiasrp enrp nbiasrp vddarp 0 sar_bias

* comparator inputs at vcm through the top-plate capacitance, clocks low
vcm vcm 0 0.9
vclk clk 0 0
rinprun vcm inprun 1k
rinnrun vcm innrun 1k
cinprun inprun 0 3.2p
cinnrun innrun 0 3.2p
rinpen vcm inpen 1k
rinnen vcm innen 1k
cinpen inpen 0 3.2p
cinnen innen 0 3.2p
rinprp vcm inprp 1k
rinnrp vcm innrp 1k
cinprp inprp 0 3.2p
cinnrp innrp 0 3.2p

* comparators, each output loaded by about one logic input
xcmprun inprun innrun clk outrun nbiasrun vcmprun 0 sar_comparator
xcmpen inpen innen clk outen nbiasen vcmpen 0 sar_comparator
xcmprp inprp innrp clk outrp nbiasrp vcmprp 0 sar_comparator
coutrun outrun 0 2f
couten outen 0 2f
coutrp outrp 0 2f

* The default reltol let the tail current wander by 2 % at ff_hot with every node steady, and
* jump wherever the time step changed.
.options reltol=1e-4

.control
save time i(vcmprun) i(vcmpen) i(vcmprp) v(en) v(vddaen)
tran 1n 106u 0 5n

let run_us = 106
let irun = -i(vcmprun)
let ien = -i(vcmpen)
let irp = -i(vcmprp)
meas tran target find irun at=106u
meas tran ien_end find ien at=106u
meas tran irp_end find irp at=106u
let half = 0.5*v(vddaen)[0]
meas tran en_edge when v(en)=$&half rise=1

* last time each current lay outside its band
let outside_en = abs(ien/target - 1) gt 0.05
let outside_rp = abs(irp/target - 1) gt 0.05
let last_en = vecmax(time*outside_en)
let last_rp = vecmax(time*outside_rp)

let ready_en_us = (last_en - en_edge)*1e6
let ready_rp_us = (last_rp - 100u)*1e6
let ready_rp_us = (ready_rp_us + abs(ready_rp_us))/2

* a case outside at the end, or a target that is no running current, reads the run's length
let dead = target lt 1u
let stuck_en = (abs(ien_end/target - 1) gt 0.05) or dead
let stuck_rp = (abs(irp_end/target - 1) gt 0.05) or dead
let ready_en_us = stuck_en*run_us + (1 - stuck_en)*ready_en_us
let ready_rp_us = stuck_rp*run_us + (1 - stuck_rp)*ready_rp_us

let ready_us = (ready_en_us + ready_rp_us + abs(ready_en_us - ready_rp_us))/2
let target_ua = target*1e6
let settled_in_ramp_us = last_rp*1e6

print target_ua
print settled_in_ramp_us
print ready_en_us ready_rp_us
print ready_us
.endc

.end
