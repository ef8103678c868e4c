* Comparator preamplifier, resistively loaded lvt pair

.subckt sar_preamp inp inn outp outn nbias vdda vssa

* input pair
xinp outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.9 as=2.32 pd=22.9 ps=18.32 $ wide lvt keeps the tail above 0.2 V at ss, -40 C; l=0.35 for output resistance and 1/f; drains on five strips, sources shared with xinn
xinn outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.9 as=2.32 pd=22.9 ps=18.32 $ matched to xinp, 2 um fingers for the common-centroid layout

* loads
* Each load is drawn as two 13 um segments in series, interleaved with the
* other load's between dummies, so the schematic has the same two segments.
xloadp1 vdda midp vssa sky130_fd_pr__res_high_po_0p35 l=13 $ 26 um in all, about 30 kOhm, gain near 10 and outputs near 1.2 V
xloadp2 midp outp vssa sky130_fd_pr__res_high_po_0p35 l=13 $ second half of the outp load
xloadn1 vdda midn vssa sky130_fd_pr__res_high_po_0p35 l=13 $ same poly and width as the bias resistor, so the gain tracks
xloadn2 midn outn vssa sky130_fd_pr__res_high_po_0p35 l=13 $ second half of the outn load

* tail
xtail tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=1 nf=15 ad=5.22 as=5.22 pd=41.22 ps=41.22 $ 15 fingers of the bias reference finger, about 45 uA; three rows of five, nine strips a side

.ends sar_preamp
