Design notes
============

Each failure met while the circuit was built, with its cause and what we changed. Figures name the bench that made
them and whether the comparator was its schematic or its extracted layout. A scratch run is one made outside the
project's benches, whose deck is not kept.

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
   PMOS conducts, and our first sizing had counted only the switch resistance. The NMOS is now 2 um a unit and the PMOS
   0.6 um a unit, which holds the spread to 0.43, 0.49 and 0.39 ns at tt, ss_cold and ff_hot. Larger devices help
   ss_cold and hurt tt, so the sizes are a compromise, and the input-switch gate charge is about 4 uA at 1 MS/s
   (scratch runs) against the 2 uA we had budgeted.

No model for pfet_01v8_lvt below 0.35 um
   The kit has no bin there, so every lvt PMOS is 0.35 um long.

vrefp and vrefn overlapped
   In scratch runs of drivers 0, 5 and 9, when up fell as dn rose, the two reference switches of the largest capacitor conducted together for about
   0.2 ns at ss_cold. dn is now gated by the vrefp switch's own gate.

The input-PMOS fault is not caught at ff_hot
   With the input PMOS gate on trk, the lvt NMOS alone still carries the bottom plates to 1.5 V within 250 ns at
   1.98 V and 125 C (0.0007 LSB in the track bench on a patched copy), so track_settling fails at tt (48 LSB) and ss_cold (180 LSB) only. We had
   expected a stall at every corner. Nothing was changed, since catching it at ff_hot would mean a weaker
   switch. With 1.62 V at ff_hot the NMOS has 0.12 V of gate drive at 1.5 V and the plate stalls (7.75 LSB), so
   the fault is aimed at that one-corner row, which keeps its rerun to one track run.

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
   brought the logic to 3,201 sky130hd cells (Yosys, mapped to the tt library). That was still above the 2,000 we had budgeted.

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
   The convert bench took 14.8 minutes at tt against the 10 minutes we had budgeted for a whole-circuit run. The twenty
   bottom-plate drivers hold 1,040 of the 1,337 transistors, 46 of each driver's 52 in the break-before-make
   decode, which gates every switch on the actual gates of the others. A decode ordered by gate delay would be
   about half the size. It has not been tried, so the budget is still missed.

convert_short near its time budget
   Two calibration pairs and two offset conversions add four busy frames, and the extracted comparator adds
   nodes, so convert_short went from 5.3 to 6.2 minutes to 9.8 to 10.3 minutes a corner (ngspice's elapsed time on
   one thread, three runs at once).

lvt PMOS leakage at 125 C and 1.62 V
   Two crossings of the ranges missed a row at ff, 125 C and 1.62 V (doc/crossings.rst). Both times an off lvt
   PMOS of 0.35 um, its gate at 1.62 V, leaked from a node near 1.5 V into vcm. In the driver's vcm gate it cost
   0.65 LSB of track settling, and in the top switch it cost 5 LSB at full scale in convert_short. Both PMOS
   are now 0.5 um long and wider by the same ratio, and both cases are rows of signoff/sar.toml (ff_hot at a
   1.62 V supply). The same w/l is weaker at ss_cold. The settling deck did not move, but the track time
   constant there rose from 7.2 to 8.4 ns, by the same amount at 0.3, 0.9 and 1.5 V.

Top-switch leakage with the input common mode below vcm
   The bottom plates go to vcm after sampling, so an input common mode below vcm raises both top plates. Near
   full scale at a common mode of 0.8 V the higher plate comes within tens of millivolts of a 1.62 V vdda, and at
   ff_hot the top switch's off lvt PMOS conducts before the first DAC step. Scratch runs at that crossing, whose
   decks are not kept, converted DC levels of -508 and +508 LSB on transistors, with the bench sources and loads
   and the power-up calibration's registers restored, and took a -0.5 dBFS sine through the model with the
   transistors' top-plate charge loss added, over 10 mismatch draws. At 0.8 V the levels converted several LSB
   off and the sine fell below 9 effective bits, while 0.9 V held. The benches had converted near full scale
   only at 0.9 V there, so the datasheet now requires a common mode of 0.9 V.

A series source slowed the whole-circuit run tenfold
   The first way to move both inputs to another common mode was a 0 V source in series with each level source.
   A 2 us scratch cut of convert_short then ran past 900 s against 49 s without it. The level sources are now
   written about the parameter input_cm, with no extra source.

Drawn comparator
----------------

Metal1 gate pads under minimum area
   The device generators put a metal1 pad on every gate contact, and Magic's full rules flag the unused ones
   (met1.6). The script turns the generator's gate contacts off (viagate 0) and draws its own, with flat via1
   pads so that they keep their spacing to the ends of the strips (met1.2).

Smaller rule misses while wiring
   A gate bar stopped 0.135 um short of a via2 pad (met2.2), the local interconnect notched at each gate tap's
   corner (li.1), and two top-cell wires met only through a generator strip, which Magic flags. The bars now
   run across the straps, the vertical li run passes the jog, and every strip wire covers its whole strip.

Input-pair dummies not dropped by LVS
   With their gates on vssa and drain and source on outn, the dummies were real devices to netgen. Each dummy's
   gate is now tied to its own strips, so LVS drops it as a shorted device.

The extracted comparator missed a rising 1 mV decision
   At tt and ss_cold the first extraction decided the rising case one cycle late. The clock track ran beside outl
   only and coupled its edge into one StrongARM output. The track now runs between outl and outr.

Extraction slows the decision by 1.8 times
   The preamplifier outputs carry about 18 fF each and the StrongARM outputs about 5 fF, against the 5 fF and
   1 fF that the schematic estimated. The decision at 1 mV is 1.08 ns at ss_cold on the extracted cell (comparator
   bench), still far inside 10 ns, so nothing was resized.

Bias, offset and settling benches
---------------------------------

Start-up from a metastable latch
   From a DC start the set-reset latch sat at its metastable point and drew over 100 uA until a time step tipped
   it, which at ff_hot happened after en and read as a 2.49 us start-up. In the startup bench the comparator
   supplies of the running copy and the enable case now rise from zero in 100 ns.

Tail current wander at the default reltol
   In the startup bench at ff_hot the comparator current drifted by about 2 % with every node steady, and jumped
   where the time step changed. The bench sets reltol = 1e-4, and the running copy is then steady to 0.01 %.

A bias with its kick held off still starts, slowly
   With xkick's gate on vssa, the off-current of xdeg is mirrored into nbias, and the loop amplifies it. In
   scratch runs of 3 ms the supply-ramp case at tt started after about 1.4 ms. Within the startup bench's 106 us
   no case starts at any corner, so the planted fault is caught, and the bias needs its kick.

Comparisons in ngspice's let
   In a let, > redirects the output to a file, so the first offset search wrote a file and bisected the wrong
   way. The decks use gt and lt. An assignment to const.x also fails unless x already exists there, and ngspice
   has no sum(), so the decks create their vectors first and use mean() times the count.

Settling deck too slow
   The first settling run took 10 minutes with reltol = 1e-5 and 0.1 ns steps. With the default reltol, KLU and a
   2 ns maximum step it takes a minute, and every u_k moves by less than 0.03 LSB.

Steps read at the top plates are 1 % off the weights
   A capacitor's step seen at the top plates differs from its charge-ratio weight by about 1 %, likely the
   preamplifier's Miller capacitance, which is largest at balance. The settling deck divides each residue by its
   own step and takes the weights and margins from the design units.

No margin after capacitor 1
   The margin q_0 = W_0 - W_0 is zero, so the ratio u_1 / (q_0 / 2) has no meaning. The settling row holds
   capacitors 2 to 9, and the deck prints u_1 on its own.

Open top switches in the noise bench
   With the converter's top switches added to the noise bench, their junction leakage at ff_hot outweighed the
   1 TOhm that sets the floating top plates, and the preamplifier lost its operating point (gain 0.13, 7.6 LSB).
   The switches stay out of that bench. At tt they lowered the attenuation from 0.945 to 0.938, so the noise
   figure errs under 1 % low.

Model and the calibrated run
----------------------------

The engine missed its tolerance from a start 5 LSB off
   The model's first bench started W_3 to W_8 at +3, -3, +4, -4, +5 and -5 LSB from the array's own weights. After
   16,384 pairs W_3 was still 0.52 LSB off, converge_pairs read 28,475 and the ENOB 8.47 bits (model at tt, scratch
   runs). Sign-error LMS moves a weight only as far as its own gradient agrees with the sign of the whole error,
   and while the large weights are several LSB off they set that sign, so the small ones wander in the first gear
   of 4,096 pairs. Starts of up to about 3.75 LSB learned every weight to within 0.01 LSB, and the bench now starts
   every weight 3 LSB off. The product starts from the design weights, which the weights of every mismatch draw
   are within 0.05 LSB of, so we kept the gear schedule. A start of 4 LSB or more on several weights at once would
   need a longer first gear.

Saved registers passed by file name
   The shim first took its register file as +registers=FILE in the deck's sim_args, and ngspice stopped with an
   expression error, since it evaluates a sim_args entry of the form NAME=VALUE. The shim now reads
   saved_registers.txt from the run folder when +saved_registers is given.

Standard cells missing from a command's deck
   The calibrated deck first failed with an unknown subcircuit sky130_fd_sc_hd__buf_2. signoff adds the kit cells
   that a deck uses, but the netlist that it gives a command holds only the listed blocks. The command copies the
   cells it needs from the kit's netlist.

The block runs stalled under KLU
   The first model bench hit its 10-minute limit. Zero-volt sources in series with each driver's vcm, which
   carried the reciprocity currents, stalled KLU in the transient. They are now 1 mOhm resistors, and the results
   match the Sparse solver's to within 1e-5.

Mismatch draws depend on ngspice's settings
   Without signoff's ngbehavior=hsa the n-side mismatch draws of the block runs differed from the weights bench's.
   The block runs take signoff's .spiceinit from its environment, and with it their weights of samples 1 and 2
   match the weights bench's to within 1e-5 LSB.

A dc value on a pwl source overrode the transient
   The block deck's tsw source had dc 0 for its .ac run, and that value replaced the pwl's start in the
   transient. tsw keeps its transient value, and the .ac run sets it to 0 with alter before it runs.

Weights that lost their precision at one draw
   Over the 30 model points the block runs gave q_min_lsb = -2.59 LSB at ss_cold sample 4, with w0 at 0.67 LSB,
   where the weights bench gives 1.011 LSB for the same draw. The capacitors themselves were right (7.59 fF for
   capacitor 0, read from the run). Each weight is read as the voltage across a 1 mOhm test resistor, a few nV,
   while the shared vcm node swings with the total current through its 50 Ohm, and the difference of the two
   lost its precision in that run, whose operating point took gmin stepping. The weights run now shorts the vcm
   feed, and that draw then gives w0 = 1.01063 and w9 = 242.73618 LSB, the weights bench's figures to 1e-5.

Logic bench and flow
--------------------

Forcing the comparator in the model's wrapper
   Icarus would not elaborate a force on the wrapper's cmp net, so the logic bench forces the core model's cmp
   output for its dead-comparator cases.

Hold misses after the clock tree
   The first flow run had 31 hold and removal endpoints below zero after the tree was built, the worst -0.50 ns
   from rst_n, because the input delays of zero counted from the mean clock arrival. The repair after the tree
   (POST_CTS_TCL) fixes them with hold buffers.

Power from a VCD matched only the ports
   OpenSTA matched only the 87 ports of the first activity dump, which held net names alone. The activity
   testbench now dumps two levels, so the cell pins are in the VCD, and flow/power.tcl reads every pin's activity
   from it.

A flow of 37 minutes
   The first flow took 37 minutes on one thread, 29 of them in detailed routing, which spent most of its
   iterations on metal-1 shorts, and each of three pin-access passes took about 5 minutes. Area-oriented
   synthesis, one site of padding between cells, 30 % utilisation and a 0.5 metal-1 adjustment in global routing
   cut the first routing pass from 3,405 violations to 1,490 and pin access to 137 s. With two threads the flow
   takes 12 minutes alone and 14.4 in CI. Routing from metal 2 up was slower, and reusing the global router's pin
   access broke the router's rerun after antenna repair (DRT-0218).


Background calibration and the low-power logic
----------------------------------------------

A parallel LMS step was too large
   The first background engine moved every learned weight and delta at once, one cycle after a pair's second
   frame, with an adder on each register. The flow's synthesis gave 4,777 cells. The step now lands as before, in
   the next frame, each weight in the cycle in which that frame reads it, through one step adder. A frame dropped
   for a start leaves a pointer to the cycle where it stopped, and the conversion after it finishes the step. The
   same synthesis then gave 4,091 cells. One write bus for the learned registers, W_0 to W_2 as the constants that
   they are, and registers only as wide as their values brought it to 3,036 with the speed script.

The background froze in its first frame
   It held each weight to its 25 % band from the start, and a start 3 LSB off is outside the band of W_3 and W_4
   (a scratch Verilator run of the model). Weights may be written or restored far off, so the background now holds
   weights and delta to their band only once its schedule reaches the held step, as the foreground checks at its
   end. The offset is held to 16 LSB at every offset step.

Gated registers missed their reset
   A testbench or co-simulation whose rst_n starts low gives no falling edge, and a gated clock does not run while
   its enable is low, so the gated registers never reset. The gate now takes the kit's scan-enable clock gate
   (sdlclkp) with its test input on the reset, so every gated register sees clock edges while rst_n is low.

Background frames chosen one frame late
   The next frame was chosen at the edge that counted the last one, from the state before that count. With
   background frames back to back this doubled BG_LEAD and BG_PAIR1, and a second frame reused a first frame that
   had already been paired (the logic bench). The choice is now made from the state that the ending frame leaves.
   Stealing in continuous mode never runs two background frames in a row, so it was not affected.

The stimulus after a restart was not the seed's
   A background frame under way at a restart runs out unused, but its clock gate kept the stimulus generator
   stepping, and en did not reseed it (an Icarus run of the shim). The generator now stops in a voided frame, and
   en, a restart and a foreground run all reseed it, so the first pair after a restart always has the same code.

Unknowns in the routed netlist's simulation
   The accumulator and the engine's sign registers had no reset, and in the routed netlist the mapping had merged
   logic so that their unknown start leaked into the sum and the result: the activity run's data read x (flow/run.sh,
   Icarus on the routed netlist). Every datapath register is now reset.

The clock tree took half the logic's power
   The stock tree used clkbuf_16 and three buffers under every clock gate, and added dummy loads: 208 of 429 uW at tt
   (flow bench, scratch run). The flow now builds the tree on clk alone from clkbuf_2 and clkbuf_4, and each gate
   drives its registers directly.

The logic's power and size rows are still missed
   Each step below is one flow run (flow/run.sh into a scratch folder, power at tt converting back to back), and
   the last row is the CI run:

   =====================================================================  =======  ======
   Change                                                                 Power    Cells
   =====================================================================  =======  ======
   Clock gates on every register group, registers sized to their values   429 uW   3,742
   A clock tree of clkbuf_2 and clkbuf_4 with no dummy loads              315 uW   3,887
   The tree on clk alone, speed mapping, every datapath register reset    268 uW   3,333
   A plate gate on the inverted clock, buf_2 port buffers, 50 % density   275 uW   3,405
   Placement without timing-driven rebuffering, no insertion delay        278 uW   3,499
   Back to 30 % and timing-driven placement, with the plate gate (CI)     282 uW   3,474
   =====================================================================  =======  ======

   The first two runs' activity still had the unknowns of the unreset datapath registers, so their power is
   approximate. The runs differ by about 5 % from placement alone. In the CI run's routed netlist, 452 buffers take 70 uW, the
   flip-flops 64 uW and the clock buffers and gates 54 uW (OpenROAD's power of each instance). Global placement's
   repair added about 190 buffers for slew and capacitance on long wires, and a denser core did not remove them. A
   smaller datapath is the next step: the accumulator is 31 bits for the foreground's offset sum, where conversions
   need 23 (about 160 cells in synthesis), and the register read mux is about 200.

Icarus has no unpacked array parameters
   The weights' widths were a localparam array, which Icarus rejects. They are a function now.

Five faults of the third release's logic
   Each was found by the review of the third release (doc/design_review.rst, rows 28 to 30 and the two smaller
   cases), and each now has a logic-bench case. The new bench, run in Icarus on the logic of commit f072dd1, printed
   27 failures, and the Verilator build of the same bench printed the same lines. Among them:

   ::

      FAIL: cal_req and a start in cycles 14 and 15 of frame 12: no sampling instant within 40 cycles of a start
      FAIL: held step from register 17 at 4093: 13 steps of W_3 .. W_8 or delta over 2^-10 LSB
      FAIL: W_5 written in cycle 12 of a background lead frame: +300 LSB gave code 587 after the write, not 812
      FAIL: weight write in cycle 15 of a background frame: background frame 2 after the restart is frame 10
      FAIL: cal_fail between the frames of a background pair: 6 learned registers moved after the background stopped

   The causes and fixes:

   * A start lost to cal_req. The triggered schedule tested for a foreground run before a start seen in a frame's
     last cycle, and such a start is not held, so it was lost without overrun. The start now comes first, and the
     foreground run follows its conversion.
   * The held step lost when register 17 wrapped. The gear changes compared the wrapping pair count alone, so at
     b = 3 the step went back to 2^-8 LSB for 4,096 pairs in every 65,536. A gear is now entered only from the one
     before it.
   * A weight write in a lead frame's cycle 12 landed in W_9. The lead writes W_9 on the learned registers' one
     data bus in that cycle, and a register write put its own value on the bus. The lead's write now yields. In
     background the write's restart brings a new lead, which balances W_9 again.
   * A restart in a frame's last cycle voided the next frame too, since it set the void flag after the frame end
     had cleared it. The frame end now comes first.
   * A pair whose second frame ended after cal_fail had stopped the background was still counted and landed its
     step. A frame that ends after the freeze is now not used.

   We rebuilt the mended logic five times, each time with one fix undone, and each build failed its own case alone.
   The codes and learned weights of every other case are unchanged.

The logic bench in Verilator
   The bench took 80 s in Icarus on an idle core and 238 s in the last CI run, where it ran three times. It is now
   built in Verilator, which takes about 45 s to compile it and 2 s to run it, with every variable starting from
   a seeded random value so that two-state simulation cannot hide a missed reset. Its output matched Icarus line
   for line on the mended logic, on the logic of commit f072dd1 and with each of the two planted faults that it
   catches (0, 27, 150 and 42 failures). The reset test stays in Icarus.

Model and triggered run
-----------------------

The model's kT/C was 3 % low
   It took the array's capacitance without the top plate's attenuation. The offset deck now prints the
   attenuation, and the model applies kT/C of the capacitance that the sampled charge sees (0.0226 against 0.0219
   LSB at tt).

The 10-bit code's gain error
   In the model's sine record, the 10-bit code less the unrounded sum grows linearly with the sum, about +/-0.4 LSB
   at +/-400 LSB, a slope of 0.097 % from the second rounding alone. The fine code keeps two more bits and removes
   most of it.

A project path through sim_args
   ngspice lowers the case of a sim_args entry and evaluates NAME=VALUE as an expression, so the triggered run's
   register file could not be passed by path. The shim is built with the project's root and takes a path
   relative to it after a colon.

The triggered run measured less than its rows named
   trigger_latency subtracted two readings of the shim's own edge counter, the registers were written at their
   reset values, and background_frame_memory counted differing decisions of one calibration code, whose last
   decision the comparator's offset settles (design review, rows 31 to 33). The deck now measures the delay from
   each clock edge that saw start to the fall of tsw in the core, writes W_5 and the offset 3 LSB above their reset
   values and W_9 3 LSB below, reads registers 3 to 11 back before en, and reads the top plates at the first
   decision of both repeated frames. In an Icarus copy of the schedule where the W_5 write kept its reset value, the
   script failed on the read-back, and with that line mended two codes and the pair read 6 LSB off. A lost W_9
   write cannot show in the codes, because the first background frame sets W_9 to 512 LSB less the others, so only
   the read-back catches it.

Reads back after en
   The deck writes twelve registers, one a cycle from reset, and en came 12 cycles after reset, so the nine reads
   fell in the bias wait. Each level include now sets the edge before which en rises, and the triggered run's is
   ten cycles later than the others'. The shim writes an error line for a read made with en high.

Measures in place of a waveform
   In batch mode ngspice runs a .control section before the netlist's analyses, and a run in it repeats the
   transient (a scratch deck). The generator writes one .meas line for each start and each decision read. A
   .meas find does not take v(a,b) ("no such vector"), so top_p and top_n are read apart.

The residue at the first decision is 1.5 % small
   It reads -9.354 LSB for a plate code of -9.500 LSB, since the attenuation from the large d_9 step (0.950) is
   above its value near balance, as the steps of the settling deck are. This costs under 0.001 LSB in the
   difference of two residues.

One reading of the offset register failed by chance
   The background offset row compared one reading of the register with the mean of 256 zero-input conversions.
   Where the offset frames' sum straddles two lattice points about 1 LSB apart, the register jitters by about
   0.05 LSB rms (0.050 at ss_cold sample 1). A scratch script of the logic's step arithmetic gave 0.054 LSB rms for
   an even straddle, and a reading beyond 0.1 LSB in 6 % of trials. The row now takes the register's mean over 256
   updates against the mean of 4,096 conversions, and the same script gives 0.028 LSB rms and 2.5e-4 of trials
   beyond 0.1 LSB.

The zero-input target used frozen weights
   The first 4,096-conversion target ran in continuous mode with the background off. At ss_cold sample 2 the row
   read 0.037 LSB with 0.009 LSB of register jitter. While the background learns, the weights wander by about
   0.03 LSB, and the offset frames' sums wander with them (a scratch probe of that draw). The register followed
   those sums, but the conversions held one snapshot of the weights. They now run with the background on and the
   input at zero, over the stretch of the register's updates, and the same draw reads 0.002 LSB.

The capacitor-8 fault voided the model run
   In the first CI run of this release the planted fault capacitor8_45_units was not caught: a range check stopped
   the background of the broken array, no offset frame followed the temperature move, and the model bench exited 1
   for its short offset record, so enob_nominal got no value at all. The bench now writes a stopped line when the
   background has stopped, and the offset figures are then left out with a note, so those two rows fail on their
   missing figure while every other row is judged. With the patch, enob_nominal reads 5.23 bits (a scratch
   signoff sim run of a patched copy).

The model kept the first temperature's noise
   After the temperature moved, only the comparator's offset changed. The noise bench now runs again at the other
   temperature, and the model moves its comparator noise there, and its kT/C with the attenuation of the offset
   bench's second run. At tt the noise goes from 0.110 to 0.130 LSB rms at 125 C, and kT/C from 0.0226 to 0.0257
   LSB.

Run time
--------

The CI run of commit eda63f2 (``bash .ci/run`` on a clean clone with an empty HOME, 8 cores) took 16.3 minutes and
printed 101.5 minutes of CPU time (user 99.2, system 2.2), the sum over every process that it ran. The main run of
signoff/sar.toml took 14.1 minutes, of which 12.7 in its specification check, and its seven faults ran side by
side in 81 s, the longest being startup_kick_off (1.3 minutes). The aims are 30 minutes for the main run and the
longest fault, and 150 CPU-minutes in all, under a bound of 200.

The CI run of commit 5817bd2 had taken 47.5 minutes, about 245 CPU-minutes by the sum of its runs. The same
whole-circuit decks ran about 2.6 times longer there than here (convert_short at tt 15.5 minutes against 5.9,
convert 23.4 against 8.9, calibrated 26.8 against 10.1), so most of the drop between the two runs comes from the
machine, not from the changes below. On this machine the changes saved about 12 CPU-minutes, by scratch runs of
each, out of about 113 that the earlier decks would have taken here. 245 against 113 is a factor of 2.2, so on a
machine like the earlier one this run would sum to about 220 CPU-minutes, over the bound of 200.

The CI run of commit 4a0be5e, which changed documents alone, ran on such a slower machine (8 cores). It took 38.9
minutes and printed 249.0 CPU-minutes (user 245.5, system 3.5), with the specification check of signoff/sar.toml
at 32.8 minutes and its seven faults at 172 s. Its whole-circuit decks ran about 2.5 times longer than in the run of
eda63f2 (convert_short at tt 14.8 minutes, convert 24.2, calibrated 25.3), so the CPU time is over the bound of
200 there, and the aim stands in signoff/pending.

What was changed, each measured on this machine with runs side by side:

* The logic bench runs in Verilator (about 45 s to build and 2 s to run, against 80 to 96 s in Icarus), three times
  in a CI run.
* The track deck ends just after its sampling instant. The three time constants that it also measured moved into
  the track_tau bench of crossings/crossings.toml, which make plots runs, and the model's block runs measure them at
  every point. A track run at tt took 25 s of analysis against 71 s, with the same error_lsb (4.42e-5 and 4.82e-5
  LSB at tt and at tt with 1.62 V).
* The offset search makes ten trials instead of twelve (the two that checked the bracket now come from the
  bisection's own decisions) with a 0.5 ns step instead of 0.2 ns, about a quarter less time. Over five points at
  tt and four at the common-mode ends of ss_cold and ff_hot the offset moved by less than 1e-4 LSB, but at tt
  sample 3, where it moved by one step of the search's resolution (-0.052 to -0.079 LSB, a step of 0.027 LSB).
* Every operating point of the model's core deck ends in gmin stepping, so the deck skips the direct attempt
  (noopiter). The figures were the same to the last digit, and the operating points took about 2.4 s less.

What was tried and not kept:

* The whole-circuit decks at ngspice's analog truncation tolerance. Any XSPICE device makes ngspice lower trtol
  from 7 to 1 for the whole deck. With trtol 7 (set xtrtol=7) convert at tt gave the same 16 codes in 306 s of
  analysis against 498 s, but convert_short at tt moved decisions: codes 25 and 1000 for 24 and 999, and an offset
  of -0.080 LSB for +0.107 LSB. A reference run at reltol 1e-4 (986 s for convert, 622 s for convert_short) agreed
  with trtol 1 in every decision. trtol 2 and 3 matched the reference at tt (convert_short in 262 and 260 s against
  307 s), but trtol 3 moved decisions at ss_cold (codes 25 and 1000, pair sums by about 1 LSB) and at ff_hot with
  1.62 V (the stimulus step read 35.99 for 36.92 LSB), where no reference was run. So the decks keep trtol 1.
* The core deck's settling transient at a 5 ns step. It moved u_0 from 0.0006 to 0.0129 LSB for a few seconds.

The whole-circuit runs take about 45 of the 100 CPU-minutes and the model points about 22. Both are mostly the
twenty drivers, 1,040 of the 1,337 transistors, 46 of each driver's 52 in the break-before-make decode. A smaller
decode, with the drivers drawn, is the next step for the run time.

The ten longest runs of the CI run of commit eda63f2 (scripts/run_times.py, as CI prints them), each run's own
elapsed time with eight sharing the machine:

==============================  ==========  ================
Run                             Elapsed     Started at
==============================  ==========  ================
calibrated, tt                  10.1 min    0.8 min
convert, tt                     8.9 min     0.4 min
convert_short, tt               5.9 min     0.6 min
convert_short, ss_cold          5.7 min     0.8 min
convert_short, ff_hot           5.6 min     0.8 min
convert_short, ff_hot, 1.62 V   5.4 min     7.4 min
flow (four threads)             5.2 min     7.4 min
triggered, tt                   5.2 min     7.9 min
model, tt sample 2              1.4 min     0.9 min
model, ss_cold sample 7         1.4 min     5.1 min
==============================  ==========  ================

The start times count from the start of the comparator's configuration, about two minutes into .ci/run.
