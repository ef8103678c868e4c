* Constant-gm bias for the comparator preamplifier

* nbias is a mirror reference, not a current. A tail on nbias must copy xref
* finger for finger (nfet_01v8, w=2 l=1 a finger). The preamplifier tail has
* 15 such fingers, about 45 uA at tt.

.subckt sar_bias en nbias vdda vssa

* enable inverter
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum
xinvn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, minimum

* core, about 3 uA a branch
xref nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror finger, l=1 for matching and low lambda error
xdeg pbias nbias source vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=13.74 $ four xref fingers, K=4 gives xref a gm of 1/rset
xrset source vssa vssa sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kOhm, same poly and width as the preamplifier loads
xpdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ wide, leaves xdeg 0.4 V of drain at ss and 1.62 V
xpmirror nbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copy of xpdiode

* start-up
* kick is pulled up by a long pfet pair and pulled down by a copy of xref once
* current flows. While kick is high, xkick drags pbias down and the core
* leaves its zero-current state.
xpullhi pullmid enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two l=10 in series, about 0.6 uA once the core runs
xpulllo kick enb pullmid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=20 in one device has a broken ss bin
xsense kick nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one xref finger, sinks about 3 uA against the pull-up
xkick pbias kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, any current starts the loop

* disable clamps
xkickoff kick enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
xpoff pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
xnoff nbias enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* estimated wire loads
* nbias runs across to the comparator tail
cwire_nbias nbias vssa 20f
cwire_pbias pbias vssa 2f

.ends sar_bias
