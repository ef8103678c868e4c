* DAC weights from the charge ratio of both arrays, each bottom plate through its own driver

.include ../spice/sar_cdac.spice
.include ../spice/sar_bpdrv.spice
.include ../spice/sar_topsw.spice
.include ../spice/sar_bias.spice
.include ../spice/sar_comparator.spice

* How the weights are found
* Every driver sits in the first state of a conversion (trk, up and dn low, the
* bottom plate on vcm through its transmission gate) and takes vcm through a source
* of its own. Run k puts +1 on capacitor k's p-side source and -1 on its n-side
* source, as a decision does, and reads the top plates at 100 kHz, where the drivers'
* time constants of a few ns take less than 1e-5 from the real part. With
* a_pk = re(v(topp)) and a_nk = -re(v(topn)):
*   wk_lsb   = 512 (a_pk + a_nk) / sum_j (a_pj + a_nj)
*   wpk_lsb  = 512 a_pk / sum_j a_pj, and wnk_lsb the same on the n side
*   qk_lsb   = w0 + (w0 + ... + w(k-1)) - wk, k = 1 to 9, and q_min_lsb the least
* The top-plate parasitics and the comparator's input load every capacitor's response
* alike, so they cancel. atten is the top plate's attenuation.

* supplies and references, each reference through 50 Ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_source refp_source 0 1.5
vcm_source cm_source 0 0.9
vrefn_source refn_source 0 0.3
rrefp refp_source vrefp 50
rcm cm_source vcm 50
rrefn refn_source vrefn 50

* inputs at mid-scale through 1 kOhm, their switches off
vin_source in_source 0 0.9
rinp in_source vinp 1k
rinn in_source vinn 1k

* controls, all low
vlow low 0 0

* vcm of each driver through its own test source
vcm_p0 cm_p0 vcm dc 0 ac 0
vcm_p1 cm_p1 vcm dc 0 ac 0
vcm_p2 cm_p2 vcm dc 0 ac 0
vcm_p3 cm_p3 vcm dc 0 ac 0
vcm_p4 cm_p4 vcm dc 0 ac 0
vcm_p5 cm_p5 vcm dc 0 ac 0
vcm_p6 cm_p6 vcm dc 0 ac 0
vcm_p7 cm_p7 vcm dc 0 ac 0
vcm_p8 cm_p8 vcm dc 0 ac 0
vcm_p9 cm_p9 vcm dc 0 ac 0
vcm_n0 cm_n0 vcm dc 0 ac 0
vcm_n1 cm_n1 vcm dc 0 ac 0
vcm_n2 cm_n2 vcm dc 0 ac 0
vcm_n3 cm_n3 vcm dc 0 ac 0
vcm_n4 cm_n4 vcm dc 0 ac 0
vcm_n5 cm_n5 vcm dc 0 ac 0
vcm_n6 cm_n6 vcm dc 0 ac 0
vcm_n7 cm_n7 vcm dc 0 ac 0
vcm_n8 cm_n8 vcm dc 0 ac 0
vcm_n9 cm_n9 vcm dc 0 ac 0

* p side
xcdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 0 sar_cdac
xdp0 bp0 vinp vrefp cm_p0 vrefn low low low vdda 0 sar_bpdrv units=0.66
xdp1 bp1 vinp vrefp cm_p1 vrefn low low low vdda 0 sar_bpdrv units=1
xdp2 bp2 vinp vrefp cm_p2 vrefn low low low vdda 0 sar_bpdrv units=2
xdp3 bp3 vinp vrefp cm_p3 vrefn low low low vdda 0 sar_bpdrv units=3
xdp4 bp4 vinp vrefp cm_p4 vrefn low low low vdda 0 sar_bpdrv units=6
xdp5 bp5 vinp vrefp cm_p5 vrefn low low low vdda 0 sar_bpdrv units=12
xdp6 bp6 vinp vrefp cm_p6 vrefn low low low vdda 0 sar_bpdrv units=24
xdp7 bp7 vinp vrefp cm_p7 vrefn low low low vdda 0 sar_bpdrv units=45
xdp8 bp8 vinp vrefp cm_p8 vrefn low low low vdda 0 sar_bpdrv units=86
xdp9 bp9 vinp vrefp cm_p9 vrefn low low low vdda 0 sar_bpdrv units=162
xtopp topp vcm low vdda 0 sar_topsw

* n side
xcdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 0 sar_cdac
xdn0 bn0 vinn vrefp cm_n0 vrefn low low low vdda 0 sar_bpdrv units=0.66
xdn1 bn1 vinn vrefp cm_n1 vrefn low low low vdda 0 sar_bpdrv units=1
xdn2 bn2 vinn vrefp cm_n2 vrefn low low low vdda 0 sar_bpdrv units=2
xdn3 bn3 vinn vrefp cm_n3 vrefn low low low vdda 0 sar_bpdrv units=3
xdn4 bn4 vinn vrefp cm_n4 vrefn low low low vdda 0 sar_bpdrv units=6
xdn5 bn5 vinn vrefp cm_n5 vrefn low low low vdda 0 sar_bpdrv units=12
xdn6 bn6 vinn vrefp cm_n6 vrefn low low low vdda 0 sar_bpdrv units=24
xdn7 bn7 vinn vrefp cm_n7 vrefn low low low vdda 0 sar_bpdrv units=45
xdn8 bn8 vinn vrefp cm_n8 vrefn low low low vdda 0 sar_bpdrv units=86
xdn9 bn9 vinn vrefp cm_n9 vrefn low low low vdda 0 sar_bpdrv units=162
xtopn topn vcm low vdda 0 sar_topsw

* comparator on the top plates as in the core, its latch in reset
ven en_source 0 {vdd}
ren en_source en 1k
xbias en nbias vdda 0 sar_bias
xcmp topn topp low cmp nbias vdda 0 sar_comparator
xload cmp 0 0 vddd vddd cmp_logic sky130_fd_sc_hd__buf_1

* top plates float during a conversion
* 1 TOhm to vcm gives them their operating point and nothing else.
rtopp topp vcm 1e12
rtopn topn vcm 1e12

.control
save v(topp) v(topn)
let ap = vector(10)
let an = vector(10)
let index = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  alter vcm_p$k acmag=1
  alter vcm_n$k acmag=-1
  ac lin 1 100k 100k
  let response_p = real(v(topp))
  let response_n = -real(v(topn))
  let const.ap[const.index] = response_p
  let const.an[const.index] = response_n
  alter vcm_p$k acmag=0
  alter vcm_n$k acmag=0
  let const.index = const.index + 1
end
setplot const

* weights
let w = 512*(ap + an)/(mean(ap + an)*10)
let wp = 512*ap/(mean(ap)*10)
let wn = 512*an/(mean(an)*10)
let atten = (mean(ap + an)*10)/2

* redundancy margins
let q = vector(10)
let below = 0
let k = 1
while k lt 10
  let below = below + w[k-1]
  let q[k] = w[0] + below - w[k]
  let k = k + 1
end
let q_min_lsb = q[1]
let k = 2
while k lt 10
  if q[k] lt q_min_lsb
    let q_min_lsb = q[k]
  end
  let k = k + 1
end

* print each under its own name
foreach k 0 1 2 3 4 5 6 7 8 9
  let w{$k}_lsb = w[$k]
  let wp{$k}_lsb = wp[$k]
  let wn{$k}_lsb = wn[$k]
end
foreach k 1 2 3 4 5 6 7 8 9
  let q{$k}_lsb = q[$k]
end
print atten
print w0_lsb w1_lsb w2_lsb w3_lsb w4_lsb w5_lsb w6_lsb w7_lsb w8_lsb w9_lsb
print wp0_lsb wp1_lsb wp2_lsb wp3_lsb wp4_lsb wp5_lsb wp6_lsb wp7_lsb wp8_lsb wp9_lsb
print wn0_lsb wn1_lsb wn2_lsb wn3_lsb wn4_lsb wn5_lsb wn6_lsb wn7_lsb wn8_lsb wn9_lsb
print q1_lsb q2_lsb q3_lsb q4_lsb q5_lsb q6_lsb q7_lsb q8_lsb q9_lsb
print q_min_lsb
.endc

.end
