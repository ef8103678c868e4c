Design notes
============

Each failure met while the first circuit was built, with its cause and what we changed. Figures are from the
schematics, and each names the bench that made it. A scratch run is one made outside the project's benches, whose
deck is not kept.

Comparator and bias
-------------------

Preamplifier gain of 6
   The first pair was lvt at l = 0.15 um, whose output resistance (about 30 kOhm) sat in parallel with the loads.
   We moved to w = 16, l = 0.35 um with 27 kOhm high-po loads, which gives a gain near 10 at every corner (noise bench) and
   0.244 V of tail headroom at ss_cold (comparator bench).

The comparator repeated its last decision at 1 mV
   A NAND input loads the StrongARM output more in one state of the SR latch than in the other, and at 1 mV that
   imbalance won. Each StrongARM output now drives two small inverters before the NAND latch.

Decisions flipped at ss and 1.98 V
   This was numerical. With the default reltol the time step alone settled the race between the two sides. The
   comparator bench sets reltol = 1e-4, and its figures then match a scratch run with a 5 ps maximum step to about 1 %.

Start-up pull-up with no valid model
   A single pfet_01v8 of w = 0.42, l = 20 um fails the model check at ss (its bin has a negative pclm), and
   l = 25 um has no bin at all. The pull-up is two l = 10 um devices in series.

First noise figure of 2.4 LSB
   ngspice's onoise_total is already an rms value, and the bench took its square root a second time. Fixed in the
   noise bench.

Sampling switches and drivers
-----------------------------

Track time constant spread of 0.6 to 0.8 ns
   In the track bench, with 0.1 um of lvt NMOS and 0.5 um of PMOS a unit, tau moved by 0.60 ns at tt and 0.77 ns at ss_cold across
   0.3, 0.9 and 1.5 V. The PMOS channel charge, supplied through the 1 kOhm source, adds about 0.5 ns wherever the
   PMOS conducts, and the plan had counted only the switch resistance. The NMOS is now 2 um a unit and the PMOS
   0.6 um a unit, which holds the spread to 0.43, 0.49 and 0.39 ns at tt, ss_cold and ff_hot. Larger devices help
   ss_cold and hurt tt, so the sizes are a compromise, and the input-switch gate charge is about 4 uA at 1 MS/s
   (scratch runs) against the plan's 2 uA.

No model for pfet_01v8_lvt below 0.35 um
   The kit has no bin there, so every lvt PMOS is 0.35 um long.

vrefp and vrefn overlapped
   In scratch runs of drivers 0, 5 and 9, when up fell as dn rose, the two reference switches of the largest capacitor conducted together for about
   0.2 ns at ss_cold. dn is now gated by the vrefp switch's own gate.

The input-PMOS fault is not caught at ff_hot
   With the input PMOS gate on trk, the lvt NMOS alone still carries the bottom plates to 1.5 V within 250 ns at
   1.98 V and 125 C (0.0007 LSB in the track bench on a patched copy), so track_settling fails at tt (48 LSB) and ss_cold (180 LSB) only. The design
   review expected a stall at every corner. Nothing was changed, since catching it at ff_hot would mean a weaker
   switch.

Logic
-----

Weight update against the next conversion
   The first schedule wrote the learned weights in cycles 0 to 7, but the next conversion reads them from cycle 5.
   Each weight is now updated in the cycle in which the next conversion reads it, and the new value goes straight
   into the sum.

Sign-error LMS settles with a bias when there is no noise
   In scratch runs of the engine testbench with a noise-free comparator, the learned weights settled up to 0.24 LSB from their true values. With 0.3 LSB
   rms of comparator noise, as in the engine test, they land within 0.05 LSB. This is a property of the
   algorithm, so the logic is unchanged. Any model run that learns with its noise off will show it.

No over-range
   The ten weights sum to exactly 512 LSB, so an offset uses up range. In the engine test, with +2.7 LSB of offset the top calibrated
   code is 1022. This follows from the array and is left as it is.

3,557 cells on the first synthesis
   Constant multipliers in the range checks, 42-bit saturation and indexed register writes were rewritten, which
   brought the logic to 3,201 sky130hd cells (Yosys, mapped to the tt library). That is still above the plan's 2,000.

A spurious stimulus line from the bench shim
   cal_busy going from unknown to 0 at start-up looked like a falling edge. The shim now samples it on the clock.

Whole circuit
-------------

16 minutes for four levels
   The first convert_short run at tt took 15.8 minutes for 12 us. The .tran step of 0.5 ns also set the maximum step,
   and any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole deck. In scratch copies of that deck, a 5 ns step took
   7.7 minutes, and KLU 5.6 minutes, with the same codes. Restoring trtol to 7 (set xtrtol=7) was as fast
   but moved two codes by 1 LSB, so it is not used.

convert over its time budget
   The convert bench takes 14.8 minutes at tt against the plan's 10 minutes for a whole-circuit run. The twenty
   bottom-plate drivers hold 1,040 of the 1,337 transistors, 46 of each driver's 52 in the break-before-make
   decode, which gates every switch on the actual gates of the others. A decode ordered by gate delay would be
   about half the size. It has not been tried, so the budget is still missed.
