* Top-plate switch to vcm, one for each side of the array

.subckt sar_topsw top vcm tsw vdda vssa

* complement for the PMOS gate, sized to swing about 200 fF in under a nanosecond
xinv_p tsw_n tsw vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_n tsw_n tsw vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gate
* lvt PMOS, 60 um in 12 fingers: about 400 ohm at 0.9 V at ss_cold, 1.3 ns of tau
* on a side. The top plate never leaves vcm, so this resistance adds the same
* delay at every input level.
xp top tsw_n vcm vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=9.43 as=9.43 pd=68.77 ps=68.77
* lvt NMOS, 20 um in 5 fingers: brings the typical corner near 100 ohm
xn top tsw vcm vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* estimated wire load of the complement run
cwire_tsw_n tsw_n vssa 3f

.ends sar_topsw
