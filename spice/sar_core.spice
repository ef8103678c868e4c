* Analog top of lestra-sar

.include sar_cdac.spice
.include sar_bpdrv.spice
.include sar_topsw.spice
.include sar_comparator.spice
.include sar_bias.spice

* Control buffer, logic supply to vdda. The first stage is kept small so that it loads the logic's
* output cell like one gate; drive scales the second stage with its fan-out.
.subckt sar_ctlbuf in out vdda vssa drive=1
.param wn1={max(0.42, 0.13*drive)} wp1={2*wn1} wn2={0.5*drive} wp2={2*wn2}
* input stage, minimum but for wide fan-outs
xn1 mid in vssa vssa sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={0.29*wn1} as={0.29*wn1} pd={2*wn1+0.58} ps={2*wn1+0.58}
xp1 mid in vdda vdda sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={0.29*wp1} as={0.29*wp1} pd={2*wp1+0.58} ps={2*wp1+0.58}
* output stage, PMOS twice the NMOS for equal edges
xn2 out mid vssa vssa sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*wn2+0.58} ps={2*wn2+0.58}
xp2 out mid vdda vdda sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={0.29*wp2} as={0.29*wp2} pd={2*wp2+0.58} ps={2*wp2+0.58}
.ends sar_ctlbuf

.subckt sar_core vinp vinn vrefp vcm vrefn trk tsw dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacp8 dacp9 dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 dacn8 dacn9 cmp_clk bias_en cmp vdda vssa

* control buffers
* trk fans out to twenty drivers across the array
xbuf_trk trk trk_a vdda vssa sar_ctlbuf drive=8
* tsw drives both top switches, about 50 fF of gate
xbuf_tsw tsw tsw_a vdda vssa sar_ctlbuf drive=2
* cmp_clk drives the StrongARM tail and its four reset devices, with a 1 ns edge
xbuf_clk cmp_clk cmp_clk_a vdda vssa sar_ctlbuf drive=4
* bias_en and each dac bit drive one or two minimum gates
xbuf_en bias_en bias_en_a vdda vssa sar_ctlbuf drive=1
xbuf_dacp0 dacp0 dacp0_a vdda vssa sar_ctlbuf drive=1
xbuf_dacp1 dacp1 dacp1_a vdda vssa sar_ctlbuf drive=1
xbuf_dacp2 dacp2 dacp2_a vdda vssa sar_ctlbuf drive=1
xbuf_dacp3 dacp3 dacp3_a vdda vssa sar_ctlbuf drive=1
xbuf_dacp4 dacp4 dacp4_a vdda vssa sar_ctlbuf drive=1
xbuf_dacp5 dacp5 dacp5_a vdda vssa sar_ctlbuf drive=1
xbuf_dacp6 dacp6 dacp6_a vdda vssa sar_ctlbuf drive=1
xbuf_dacp7 dacp7 dacp7_a vdda vssa sar_ctlbuf drive=1
xbuf_dacp8 dacp8 dacp8_a vdda vssa sar_ctlbuf drive=1
xbuf_dacp9 dacp9 dacp9_a vdda vssa sar_ctlbuf drive=1
xbuf_dacn0 dacn0 dacn0_a vdda vssa sar_ctlbuf drive=1
xbuf_dacn1 dacn1 dacn1_a vdda vssa sar_ctlbuf drive=1
xbuf_dacn2 dacn2 dacn2_a vdda vssa sar_ctlbuf drive=1
xbuf_dacn3 dacn3 dacn3_a vdda vssa sar_ctlbuf drive=1
xbuf_dacn4 dacn4 dacn4_a vdda vssa sar_ctlbuf drive=1
xbuf_dacn5 dacn5 dacn5_a vdda vssa sar_ctlbuf drive=1
xbuf_dacn6 dacn6 dacn6_a vdda vssa sar_ctlbuf drive=1
xbuf_dacn7 dacn7 dacn7_a vdda vssa sar_ctlbuf drive=1
xbuf_dacn8 dacn8 dacn8_a vdda vssa sar_ctlbuf drive=1
xbuf_dacn9 dacn9 dacn9_a vdda vssa sar_ctlbuf drive=1

* capacitor arrays
xdac_p top_p bot_p0 bot_p1 bot_p2 bot_p3 bot_p4 bot_p5 bot_p6 bot_p7 bot_p8 bot_p9 vssa sar_cdac
xdac_n top_n bot_n0 bot_n1 bot_n2 bot_n3 bot_n4 bot_n5 bot_n6 bot_n7 bot_n8 bot_n9 vssa sar_cdac

* bottom-plate drivers, p side: dacp sets vrefp
xdrv_p0 bot_p0 vinp vrefp vcm vrefn trk_a dacp0_a dacn0_a vdda vssa sar_bpdrv units=0.66
xdrv_p1 bot_p1 vinp vrefp vcm vrefn trk_a dacp1_a dacn1_a vdda vssa sar_bpdrv units=1
xdrv_p2 bot_p2 vinp vrefp vcm vrefn trk_a dacp2_a dacn2_a vdda vssa sar_bpdrv units=2
xdrv_p3 bot_p3 vinp vrefp vcm vrefn trk_a dacp3_a dacn3_a vdda vssa sar_bpdrv units=3
xdrv_p4 bot_p4 vinp vrefp vcm vrefn trk_a dacp4_a dacn4_a vdda vssa sar_bpdrv units=6
xdrv_p5 bot_p5 vinp vrefp vcm vrefn trk_a dacp5_a dacn5_a vdda vssa sar_bpdrv units=12
xdrv_p6 bot_p6 vinp vrefp vcm vrefn trk_a dacp6_a dacn6_a vdda vssa sar_bpdrv units=24
xdrv_p7 bot_p7 vinp vrefp vcm vrefn trk_a dacp7_a dacn7_a vdda vssa sar_bpdrv units=45
xdrv_p8 bot_p8 vinp vrefp vcm vrefn trk_a dacp8_a dacn8_a vdda vssa sar_bpdrv units=86
xdrv_p9 bot_p9 vinp vrefp vcm vrefn trk_a dacp9_a dacn9_a vdda vssa sar_bpdrv units=162

* bottom-plate drivers, n side: dacp sets vrefn
xdrv_n0 bot_n0 vinn vrefp vcm vrefn trk_a dacn0_a dacp0_a vdda vssa sar_bpdrv units=0.66
xdrv_n1 bot_n1 vinn vrefp vcm vrefn trk_a dacn1_a dacp1_a vdda vssa sar_bpdrv units=1
xdrv_n2 bot_n2 vinn vrefp vcm vrefn trk_a dacn2_a dacp2_a vdda vssa sar_bpdrv units=2
xdrv_n3 bot_n3 vinn vrefp vcm vrefn trk_a dacn3_a dacp3_a vdda vssa sar_bpdrv units=3
xdrv_n4 bot_n4 vinn vrefp vcm vrefn trk_a dacn4_a dacp4_a vdda vssa sar_bpdrv units=6
xdrv_n5 bot_n5 vinn vrefp vcm vrefn trk_a dacn5_a dacp5_a vdda vssa sar_bpdrv units=12
xdrv_n6 bot_n6 vinn vrefp vcm vrefn trk_a dacn6_a dacp6_a vdda vssa sar_bpdrv units=24
xdrv_n7 bot_n7 vinn vrefp vcm vrefn trk_a dacn7_a dacp7_a vdda vssa sar_bpdrv units=45
xdrv_n8 bot_n8 vinn vrefp vcm vrefn trk_a dacn8_a dacp8_a vdda vssa sar_bpdrv units=86
xdrv_n9 bot_n9 vinn vrefp vcm vrefn trk_a dacn9_a dacp9_a vdda vssa sar_bpdrv units=162

* top plates to vcm
xtsw_p top_p vcm tsw_a vdda vssa sar_topsw
xtsw_n top_n vcm tsw_a vdda vssa sar_topsw

* comparator and bias
* A positive input pulls top_p below vcm, so top_n goes to the positive input.
xcmp top_n top_p cmp_clk_a cmp nbias vdda vssa sar_comparator
xbias bias_en_a nbias vdda vssa sar_bias

* estimated wire loads
* trk and the references run the length of both arrays, about 150 um each
cwire_trk trk_a vssa 25f
cwire_vrefp vrefp vssa 40f
cwire_vrefn vrefn vssa 40f
cwire_vcm vcm vssa 40f
cwire_vinp vinp vssa 20f
cwire_vinn vinn vssa 20f
* clock across the comparator, and its output to the macro edge
cwire_clk cmp_clk_a vssa 10f
cwire_cmp cmp vssa 10f

.ends sar_core
