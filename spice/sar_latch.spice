* StrongARM latch, NAND set-reset latch and output buffer

.subckt sar_latch inp inn clk out vdda vssa

* clocked tail
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast start, decision well inside 5 ns at ss

* input pair
xinp left inp tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ small, its offset and noise are divided by the preamplifier gain; two separate fingers, as drawn
xinn right inn tail vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matched to xinp

* cross-coupled pair
xnlatl outl outr left vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small nodes regenerate fast
xnlatr outr outl right vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xnlatl
xplatl outl outr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same width as the nmos, restores the high side
xplatr outr outl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xplatl

* reset
xresetl outl clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 ns to reset
xresetr outr clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 ns to reset
xresetml left clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the last decision from left
xresetmr right clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the last decision from right

* isolation
* A NAND input loads outl or outr more in one state of the set-reset latch
* than in the other. Straight onto the StrongARM this made the comparator
* repeat its last decision at 1 mV, so each side goes through two inverters.
xisolp1 decl outl vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on outl
xisoln1 decl outl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on outl
xisolp2 setn decl vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, balanced edges into the NAND
xisoln2 setn decl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xisorp1 decr outr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on outr
xisorn1 decr outr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on outr
xisorp2 resetn decr vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, balanced edges into the NAND
xisorn2 resetn decr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* set-reset latch
* setn falls when inp wins, so hold goes high
xsetp1 hold setn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsetp2 hold holdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsetn1 hold setn setmid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xsetn2 setmid holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xresp1 holdb resetn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xresp2 holdb hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xresn1 holdb resetn resmid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum
xresn2 resmid hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, twice minimum

* output buffer
xbufp out holdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the run to the logic and a cell input
xbufn out holdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet

.ends sar_latch
