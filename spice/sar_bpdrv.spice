* Bottom-plate driver for one capacitor of the array

.subckt sar_bpdrv bot vin vrefp vcm vrefn trk up dn vdda vssa units=1

* Switch widths scale with the capacitor, so every capacitor tracks and steps with
* the same time constant. The floors are the minimum devices, and below them the
* smallest capacitors are simply faster.
.param w_in_n = {max(0.42, 2.0*units)}
.param w_in_p = {max(0.42, 0.6*units)}
.param w_cm_n = {max(0.42, 0.03*units)}
.param w_cm_p = {max(0.42, 0.17*units)}
.param w_rp = {max(0.42, 0.025*units)}
.param w_rn = {max(0.42, 0.01*units)}
.param w_in_drive = {max(0.42, 0.012*units)}
.param w_in_ndrive = {max(0.42, 0.02*units)}
.param w_cm_drive = {max(0.42, 0.004*units)}

* fingers of 4 um to 8 um, and their shared source and drain strips
.param nf_in_n = {max(1, floor(w_in_n/4))}
.param nf_in_p = {max(1, floor(w_in_p/4))}
.param nf_cm_p = {max(1, floor(w_cm_p/4))}
.param a_in_n = {0.29*w_in_n*(nf_in_n+1)/(2*nf_in_n)}
.param p_in_n = {(nf_in_n+1)*(w_in_n/nf_in_n+0.29)}
.param a_in_p = {0.29*w_in_p*(nf_in_p+1)/(2*nf_in_p)}
.param p_in_p = {(nf_in_p+1)*(w_in_p/nf_in_p+0.29)}
.param a_cm_p = {0.29*w_cm_p*(nf_cm_p+1)/(2*nf_cm_p)}
.param p_cm_p = {(nf_cm_p+1)*(w_cm_p/nf_cm_p+0.29)}

* input switch
* lvt NMOS, 2 um a unit, sized with the PMOS for a level tau
xin_n bot in_ngate vin vssa sky130_fd_pr__nfet_01v8_lvt w={w_in_n} l=0.15 nf={nf_in_n}
+ ad={a_in_n} as={a_in_n} pd={p_in_n} ps={p_in_n}
* lvt PMOS, 0.6 um a unit, carries mid-range at ss_cold
xin_p bot in_pgate vin vdda sky130_fd_pr__pfet_01v8_lvt w={w_in_p} l=0.35 nf={nf_in_p}
+ ad={a_in_p} as={a_in_p} pd={p_in_p} ps={p_in_p}

* vcm transmission gate
* lvt PMOS, 0.17 um a unit. It is 0.5 um long because at 0.35 um it leaked from a plate
* tracking 1.5 V at ff, 125 C and 1.62 V, 0.65 LSB of track error.
xcm_p bot vcm_pgate vcm vdda sky130_fd_pr__pfet_01v8_lvt w={w_cm_p} l=0.5 nf={nf_cm_p}
+ ad={a_cm_p} as={a_cm_p} pd={p_cm_p} ps={p_cm_p}
* lvt NMOS, 0.03 um a unit: helps at the typical and fast corners
xcm_n bot vcm_ngate vcm vssa sky130_fd_pr__nfet_01v8_lvt w={w_cm_n} l=0.15
+ ad={0.29*w_cm_n} as={0.29*w_cm_n} pd={2*w_cm_n+0.58} ps={2*w_cm_n+0.58}

* reference switches
* PMOS to vrefp, 0.025 um a unit: 600 ohm a side with 1.5 V of gate drive at ss_cold
xrp bot refp_gate vrefp vdda sky130_fd_pr__pfet_01v8 w={w_rp} l=0.15
+ ad={0.29*w_rp} as={0.29*w_rp} pd={2*w_rp+0.58} ps={2*w_rp+0.58}
* NMOS to vrefn, 0.01 um a unit: 1.3 V of gate drive, so the minimum device serves
* every capacitor below 42 units
xrn bot refn_gate vrefn vssa sky130_fd_pr__nfet_01v8 w={w_rn} l=0.15
+ ad={0.29*w_rn} as={0.29*w_rn} pd={2*w_rn+0.58} ps={2*w_rn+0.58}

* Break-before-make decode. A switch turns on only when the gates fed back to it show
* the other paths off, and each gate fed back is the last of its path to change. The
* input hands over only to vcm, since up and dn are low when trk falls, so the
* reference gates take trk directly. Logic devices are minimum size unless noted.

* trk complement
xtrk_n_p trk_n trk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrk_n_n trk_n trk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcm select: trk, up and dn low, input NMOS and vrefn NMOS off
* five stacked PMOS at 0.84 um, since this edge only has to beat the next gate
xsel_p1 sel_1 trk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_p2 sel_2 in_ngate sel_1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_p3 sel_3 up sel_2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_p4 sel_4 dn sel_3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_p5 vcm_select refn_gate sel_4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel_n1 vcm_select trk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_n2 vcm_select in_ngate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_n3 vcm_select up vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_n4 vcm_select dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_n5 vcm_select refn_gate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcm PMOS gate: selected and vrefp PMOS off; 0.004 um a unit to drive the TG PMOS
xcmg_p1 vcm_pgate vcm_select vdda vdda sky130_fd_pr__pfet_01v8 w={w_cm_drive} l=0.15
+ ad={0.29*w_cm_drive} as={0.29*w_cm_drive} pd={2*w_cm_drive+0.58} ps={2*w_cm_drive+0.58}
xcmg_p2 vcm_pgate refp_gate vdda vdda sky130_fd_pr__pfet_01v8 w={w_cm_drive} l=0.15
+ ad={0.29*w_cm_drive} as={0.29*w_cm_drive} pd={2*w_cm_drive+0.58} ps={2*w_cm_drive+0.58}
xcmg_n1 vcm_pgate vcm_select cmg_1 vssa sky130_fd_pr__nfet_01v8 w={w_cm_drive} l=0.15
+ ad={0.29*w_cm_drive} as={0.29*w_cm_drive} pd={2*w_cm_drive+0.58} ps={2*w_cm_drive+0.58}
xcmg_n2 cmg_1 refp_gate vssa vssa sky130_fd_pr__nfet_01v8 w={w_cm_drive} l=0.15
+ ad={0.29*w_cm_drive} as={0.29*w_cm_drive} pd={2*w_cm_drive+0.58} ps={2*w_cm_drive+0.58}

* vcm NMOS gate
xcmn_p vcm_ngate vcm_pgate vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmn_n vcm_ngate vcm_pgate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcm and vrefn both off
xoff_p1 off_1 vcm_ngate vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_p2 both_off refn_gate off_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n1 both_off vcm_ngate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n2 both_off refn_gate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vrefp gate: up, trk low, vcm and vrefn off
xrpg_p1 refp_gate up vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpg_p2 refp_gate trk_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpg_p3 refp_gate both_off vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpg_n1 refp_gate up rpg_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpg_n2 rpg_1 trk_n rpg_2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpg_n3 rpg_2 both_off vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dn with vrefp off
xrne_p1 refn_enable_n dn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrne_p2 refn_enable_n refp_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrne_n1 refn_enable_n dn rne_1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrne_n2 rne_1 refp_gate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vrefn gate: dn with vrefp off, trk low, vcm NMOS off
xrng_p1 rng_1 trk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrng_p2 rng_2 refn_enable_n rng_1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrng_p3 refn_gate vcm_ngate rng_2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrng_n1 refn_gate trk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrng_n2 refn_gate refn_enable_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrng_n3 refn_gate vcm_ngate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input PMOS gate: trk, vcm, vrefn and vrefp off; 0.012 um a unit to drive the input PMOS
xing_p1 in_pgate trk vdda vdda sky130_fd_pr__pfet_01v8 w={w_in_drive} l=0.15
+ ad={0.29*w_in_drive} as={0.29*w_in_drive} pd={2*w_in_drive+0.58} ps={2*w_in_drive+0.58}
xing_p2 in_pgate both_off vdda vdda sky130_fd_pr__pfet_01v8 w={w_in_drive} l=0.15
+ ad={0.29*w_in_drive} as={0.29*w_in_drive} pd={2*w_in_drive+0.58} ps={2*w_in_drive+0.58}
xing_p3 in_pgate refp_gate vdda vdda sky130_fd_pr__pfet_01v8 w={w_in_drive} l=0.15
+ ad={0.29*w_in_drive} as={0.29*w_in_drive} pd={2*w_in_drive+0.58} ps={2*w_in_drive+0.58}
xing_n1 in_pgate trk ing_1 vssa sky130_fd_pr__nfet_01v8 w={w_in_drive} l=0.15
+ ad={0.29*w_in_drive} as={0.29*w_in_drive} pd={2*w_in_drive+0.58} ps={2*w_in_drive+0.58}
xing_n2 ing_1 both_off ing_2 vssa sky130_fd_pr__nfet_01v8 w={w_in_drive} l=0.15
+ ad={0.29*w_in_drive} as={0.29*w_in_drive} pd={2*w_in_drive+0.58} ps={2*w_in_drive+0.58}
xing_n3 ing_2 refp_gate vssa vssa sky130_fd_pr__nfet_01v8 w={w_in_drive} l=0.15
+ ad={0.29*w_in_drive} as={0.29*w_in_drive} pd={2*w_in_drive+0.58} ps={2*w_in_drive+0.58}

* input NMOS gate, last of the input path
xinn_p in_ngate in_pgate vdda vdda sky130_fd_pr__pfet_01v8 w={w_in_ndrive} l=0.15
+ ad={0.29*w_in_ndrive} as={0.29*w_in_ndrive} pd={2*w_in_ndrive+0.58} ps={2*w_in_ndrive+0.58}
xinn_n in_ngate in_pgate vssa vssa sky130_fd_pr__nfet_01v8 w={w_in_ndrive} l=0.15
+ ad={0.29*w_in_ndrive} as={0.29*w_in_ndrive} pd={2*w_in_ndrive+0.58} ps={2*w_in_ndrive+0.58}

* estimated wire loads on the gate runs of the large switches
cwire_in_pgate in_pgate vssa {(1+0.05*units)*1e-15}
cwire_in_ngate in_ngate vssa {(1+0.02*units)*1e-15}
cwire_vcm_pgate vcm_pgate vssa {(1+0.02*units)*1e-15}

.ends sar_bpdrv
