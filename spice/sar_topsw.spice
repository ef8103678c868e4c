* Top-plate switch to vcm, one for each side of the array

.subckt sar_topsw top vcm tsw vdda vssa

* complement for the PMOS gate, sized to swing about 400 fF in under a nanosecond
xinv_p tsw_n tsw vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_n tsw_n tsw vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transmission gate
* lvt PMOS, 86 um in 12 fingers at l=0.5. The top plate never leaves vcm while tracking,
* so this resistance adds the same delay at every input level. After sampling, a
* full-scale input takes one top plate to about 1.44 V, where the earlier 60 um at l=0.35
* leaked into vcm with its gate at 1.62 V (ff, 125 C) and cost 4 LSB at full scale. At
* l=0.5 the same conversion was exact. The same w/l is weaker at ss_cold and adds 1.1 ns
* to the track time constant there, which stays level across the input range.
xp top tsw_n vcm vdda sky130_fd_pr__pfet_01v8_lvt w=86 l=0.5 nf=12 ad=13.51 as=13.51 pd=96.94 ps=96.94
* lvt NMOS, 20 um in 5 fingers: brings the typical corner near 100 ohm
xn top tsw vcm vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* estimated wire load of the complement run
cwire_tsw_n tsw_n vssa 3f

.ends sar_topsw
