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

Run time
--------

The CI run of commit 5817bd2 (``bash .ci/run`` on a clean clone, 8 cores) took 47.5 minutes: 6.5 minutes of tests,
builds and the comparator's configuration, 36.2 minutes for the main run of signoff/sar.toml, and 4.0 minutes for
its seven faults side by side, the longest being dropped_frame_kept and lms_sign_reversed_logic_bench (the logic
bench, 238 s). The aim is 30 minutes for the main run and the longest fault, so this stands in signoff/pending.

signoff starts the specification's rows first and the configuration's own rows after them. The 31 model points
(2.3 minutes each on average, 3.7 at most) belong to the specification's rows, so the crossing at ff_hot and
1.62 V, the triggered run and the flow, whose rows are our own, all started 29 minutes into the main run.

The ten longest runs of that CI run, each run's own elapsed time with eight sharing the machine:

==============================  ==========  ================
Run                             Elapsed     Started at
==============================  ==========  ================
calibrated, tt                  26.8 min    9.0 min
convert, tt                     23.4 min    7.4 min
convert_short, ss_cold          16.3 min    8.6 min
convert_short, tt               15.5 min    7.9 min
flow (four threads)             14.6 min    28.9 min
convert_short, ff_hot, 1.62 V   14.5 min    29.0 min
convert_short, ff_hot           14.3 min    8.7 min
triggered, tt                   12.5 min    29.4 min
track, ff_hot, 1.62 V           5.2 min     30.9 min
track, ff_hot                   4.4 min     7.3 min
==============================  ==========  ================

The start times count from the start of .ci/run. convert now runs its 16 levels with both
calibration counts at zero, 19 us simulated against 24.2 us, since convert_short runs the calibration frames at
every corner.
