* Comparator preamplifier, resistively loaded lvt pair

.subckt sar_preamp inp inn outp outn nbias vdda vssa

* input pair
xinp outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ wide lvt keeps the tail above 0.2 V at ss, -40 C; l=0.35 for output resistance and 1/f
xinn outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ matched to xinp, 2 um fingers for the common-centroid layout

* loads
xloadp vdda outp vssa sky130_fd_pr__res_high_po_0p35 l=26 $ about 27 kOhm, gain near 10 and outputs near 1.2 V
xloadn vdda outn vssa sky130_fd_pr__res_high_po_0p35 l=26 $ same poly and width as the bias resistor, so the gain tracks

* tail
xtail tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 15 fingers of the bias reference finger, about 45 uA

* estimated wire loads
cwire_outp outp vssa 5f
cwire_outn outn vssa 5f
cwire_tail tail vssa 2f

.ends sar_preamp
