* Sampling path shared by the track benches: both arrays with their drivers and top switches, and the
* comparator as their load

.include ../spice/sar_cdac.spice
.include ../spice/sar_bpdrv.spice
.include ../spice/sar_topsw.spice
.include ../spice/sar_bias.spice
.include ../spice/sar_comparator.spice

* Tighter than the default, since 0.5 LSB is under 0.1 % of a 1.5 V node.
.options reltol=1e-4

* supply and references, each reference through 50 ohm
vdda vdda 0 {vdd}
vrefp_source refp_source 0 1.5
vcm_source cm_source 0 0.9
vrefn_source refn_source 0 0.3
rrefp refp_source vrefp 50
rcm cm_source vcm 50
rrefn refn_source vrefn 50

* inputs through 1 kohm, 1 ns edges
* -FS to +FS at 20 ns, then each level and its small step
vinp_source inp_source 0 pwl(0 0.3 20n 0.3 21n 1.5 330n 1.5 331n 0.3 480n 0.3 481n 0.305
+ 570n 0.305 571n 0.9 720n 0.9 721n 0.905 810n 0.905 811n 1.5 960n 1.5 961n 1.505)
vinn_source inn_source 0 pwl(0 1.5 20n 1.5 21n 0.3 330n 0.3 480n 0.3 481n 0.295
+ 570n 0.295 571n 0.9 720n 0.9 721n 0.895 810n 0.895 811n 1.5 960n 1.5 961n 1.495)
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* controls
* Track starts at 20 ns, tsw falls 250 ns later and trk 31.25 ns after that, as in a
* conversion. Before 20 ns the p plates sit at vrefn and the n plates at vrefp. Track
* resumes at 330 ns for the three levels.
vtrk trk_source 0 pwl(0 0 20n 0 21n {vdd} 301.25n {vdd} 302.25n 0 330n 0 331n {vdd})
vtsw tsw_source 0 pwl(0 {vdd} 270n {vdd} 271n 0 330n 0 331n {vdd})
vdacp dacp_source 0 0
vdacn dacn_source 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* kit buffers, as in the core
xbuf_trkp trk_source 0 0 vdda vdda trkp sky130_fd_sc_hd__buf_2
xbuf_trkn trk_source 0 0 vdda vdda trkn sky130_fd_sc_hd__buf_2
xbuf_tsw tsw_source 0 0 vdda vdda tsw sky130_fd_sc_hd__buf_2
xbuf_dacpp dacp_source 0 0 vdda vdda dacp_p sky130_fd_sc_hd__buf_2
xbuf_dacnp dacn_source 0 0 vdda vdda dacn_p sky130_fd_sc_hd__buf_2
xbuf_dacpn dacp_source 0 0 vdda vdda dacp_n sky130_fd_sc_hd__buf_2
xbuf_dacnn dacn_source 0 0 vdda vdda dacn_n sky130_fd_sc_hd__buf_2

* p side
xcdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 0 sar_cdac
xdp0 bp0 vinp vrefp vcm vrefn trkp dacp_p dacn_p vdda 0 sar_bpdrv units=0.66
xdp1 bp1 vinp vrefp vcm vrefn trkp dacp_p dacn_p vdda 0 sar_bpdrv units=1
xdp2 bp2 vinp vrefp vcm vrefn trkp dacp_p dacn_p vdda 0 sar_bpdrv units=2
xdp3 bp3 vinp vrefp vcm vrefn trkp dacp_p dacn_p vdda 0 sar_bpdrv units=3
xdp4 bp4 vinp vrefp vcm vrefn trkp dacp_p dacn_p vdda 0 sar_bpdrv units=6
xdp5 bp5 vinp vrefp vcm vrefn trkp dacp_p dacn_p vdda 0 sar_bpdrv units=12
xdp6 bp6 vinp vrefp vcm vrefn trkp dacp_p dacn_p vdda 0 sar_bpdrv units=24
xdp7 bp7 vinp vrefp vcm vrefn trkp dacp_p dacn_p vdda 0 sar_bpdrv units=45
xdp8 bp8 vinp vrefp vcm vrefn trkp dacp_p dacn_p vdda 0 sar_bpdrv units=86
xdp9 bp9 vinp vrefp vcm vrefn trkp dacp_p dacn_p vdda 0 sar_bpdrv units=162
xtopp topp vcm tsw vdda 0 sar_topsw

* n side, with up and dn swapped
xcdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 0 sar_cdac
xdn0 bn0 vinn vrefp vcm vrefn trkn dacn_n dacp_n vdda 0 sar_bpdrv units=0.66
xdn1 bn1 vinn vrefp vcm vrefn trkn dacn_n dacp_n vdda 0 sar_bpdrv units=1
xdn2 bn2 vinn vrefp vcm vrefn trkn dacn_n dacp_n vdda 0 sar_bpdrv units=2
xdn3 bn3 vinn vrefp vcm vrefn trkn dacn_n dacp_n vdda 0 sar_bpdrv units=3
xdn4 bn4 vinn vrefp vcm vrefn trkn dacn_n dacp_n vdda 0 sar_bpdrv units=6
xdn5 bn5 vinn vrefp vcm vrefn trkn dacn_n dacp_n vdda 0 sar_bpdrv units=12
xdn6 bn6 vinn vrefp vcm vrefn trkn dacn_n dacp_n vdda 0 sar_bpdrv units=24
xdn7 bn7 vinn vrefp vcm vrefn trkn dacn_n dacp_n vdda 0 sar_bpdrv units=45
xdn8 bn8 vinn vrefp vcm vrefn trkn dacn_n dacp_n vdda 0 sar_bpdrv units=86
xdn9 bn9 vinn vrefp vcm vrefn trkn dacn_n dacp_n vdda 0 sar_bpdrv units=162
xtopn topn vcm tsw vdda 0 sar_topsw

* the comparator loads the top plates, its latch in reset
ven en_source 0 {vdd}
ren en_source en 1k
vclk clk_source 0 0
xbuf_clk clk_source 0 0 vdda vdda cmp_clk sky130_fd_sc_hd__buf_2
xbias en nbias vdda 0 sar_bias
xcmp topn topp cmp_clk cmp nbias vdda 0 sar_comparator
xload cmp 0 0 vdda vdda cmp_logic sky130_fd_sc_hd__buf_1

* probe y, reads the nets and loads nothing
by y 0 v = ((0.66*(v(bp0)-v(bn0)) + 1*(v(bp1)-v(bn1)) + 2*(v(bp2)-v(bn2))
+ + 3*(v(bp3)-v(bn3)) + 6*(v(bp4)-v(bn4)) + 12*(v(bp5)-v(bn5)) + 24*(v(bp6)-v(bn6))
+ + 45*(v(bp7)-v(bn7)) + 86*(v(bp8)-v(bn8)) + 162*(v(bp9)-v(bn9)))/341.66
+ - (v(topp)-v(topn)))
