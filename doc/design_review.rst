Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had only the specification and the
plan. Each finding below names the case that failed, how serious it was, what changed in the plan, and what now
shows it fixed. The figures in the failing cases are the reviewers' own, from hand calculation and behavioural
scripts, not from this project's benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A -0.5 dBFS, 450 kHz sine at ss_cold. Input switches sized for a 20 ns track time constant at mid-rail
       fall to about 8 ns at the ends, and the lag tau(v) dv/dt gives about -45 dBc of third harmonic
       (6.3 to 6.7 bits). The step bench, the DC conversions and the model all missed it.
     - serious
     - The input switches are sized for linearity: the track time constant stays within 0.5 ns at 0.3, 0.9 and
       1.5 V at every corner, which needs about 200 Ohm a side at mid-rail at ss_cold.
     - The model bench measures the three time constants at every corner and draw, and its ENOB rows apply
       tau(v) dv/dt to the sine. The track_tau bench of crossings/crossings.toml prints them from a transient for
       the datasheet's curve (make plots).
   * - 2
     - Every whole-circuit bench. After en the logic always ran 16,384 pairs and 256 offset conversions (33 ms)
       before the first code, about 300 hours on transistors.
     - serious
     - A control register holds both counts (reset 16,384 and 256, zero skips the step). The bench shim writes
       it, and any weights, through the register port before en rises.
     - The convert and convert_short benches, whose shim writes the counts, and the calibrated bench, whose shim
       writes zero counts and the learned registers. The logic bench runs all four count paths.
   * - 3
     - The planted fault "input NMOS drawn as nfet_01v8". At the ends of a full-scale step the regular NMOS is
       off or only slightly weaker, so the error stays near 0.01 LSB and the fault is never caught.
     - serious
     - The fault is now the input-switch PMOS gate driven by trk instead of its complement. The side that ends at
       1.5 V stalls near 0.95 V.
     - The fault entry input_pmos_gate_trk against track_settling_hot_low_supply (ff_hot at 1.62 V), where a
       `signoff sim` run of the patched copy reads 7.75 LSB. It also fails track_settling at tt and ss_cold. At
       ff_hot with 1.98 V the lvt NMOS alone still settles the plates in time (see the design notes).
   * - 4
     - The layout fault (one input-pair finger on the other input). The only configuration is of kind models,
       which runs no DRC or LVS, so the fault has nothing to fail.
     - serious
     - The drawn comparator gets its own configuration of kind analog, with the three corners and the decision
       time row, and the layout fault is declared there against LVS.
     - signoff/comparator.toml, whose DRC, LVS and extracted decision time judge the drawn cell, and its
       planted fault input_finger_swapped, which LVS catches.
   * - 5
     - Convergence over 65,536 pairs with the kit's mismatch and 0.3 LSB of comparator noise. With mu at 2^-8,
       W_9 wandered by up to 0.28 LSB and the row would pass about 4 % of the time.
     - serious
     - A third gear (mu = 2^-10 from pair 8,192) and 10 fraction bits. The final value is the mean over the
       last 4,096 pairs.
     - The three gears are in rtl/sar_logic.sv and the engine test runs through them. The convergence row runs
       65,536 pairs at 30 model points.
   * - 6
     - en rises while the bias is still off, so cmp never changes. No weight moves, delta drifts to zero, the
       offset reads -512 LSB, every later code is 1023, and cal_fail stays low.
     - minor
     - cal_fail is also set when delta ends more than 25 % from 2 W_5 or the offset exceeds 16 LSB.
     - The engine test and the logic bench run a comparator that never decides, stuck at 0 and at 1, and check
       cal_fail, the status bits and the saturated offset.
   * - 7
     - An input of +300 LSB. The code formula put W_1 on the sign decision and gave 510 instead of 812.
     - minor
     - Decisions are named by the capacitor that they set (d_9 first, d_0 tenth, d_h last).
     - The engine test checks the +300 LSB example. The convert benches compare every code with its level.
   * - 8
     - A draw that converges at pair 18,000 passes the 20,000 row, but the product stops at 16,384 and takes
       the offset with unsettled weights.
     - minor
     - The design target for converge_pairs is 8,192 or fewer, and the model's ENOB uses the weights at pair
       16,384.
     - The model's ENOB uses the weights and offset at pair 16,384 and 256 offset conversions, and
       converge_pairs is held at every model point.

Later reviews
-------------

A second reading of the plan and the specification, and a review of the first circuit, found the cases below. A
third reading checked the plan for the drawn comparator and the model against the sign-off command's own
behaviour and the decks. Each case was checked against the circuit as built, by reading its decks and by short
runs where a run could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The LMS engine never updates a weight. With the kit's 0.22 % unit mismatch the reset weights are already
       within about 0.04 LSB of the array's, so the ENOB row passes and converge_pairs reads 0. On silicon, 2 %
       of extra wiring on capacitor 9 moves its weight by 2.5 LSB, and only learning repairs that.
     - serious
     - The model's calibration starts from weights written several LSB away from the array's own, and its bench
       fails unless every learned weight ends within 0.25 LSB of the array's weight scaled to a sum of 512.
     - The model bench writes W_3 to W_8 3 LSB off the array's own before en, and the row learn_error holds
       every learned weight within 0.25 LSB at all 30 points, which an engine that learns nothing misses by
       3 LSB. The logic bench does the same (in Verilator), and the LMS-sign fault fails it.
   * - 10
     - A single-ended input inside the old per-pin range (vinp 1.5 V, vinn 0.9 V) leaves the comparator near
       0.6 V during the small decisions. At ss_cold the preamplifier tail then sits at 24 mV with 30 % less
       current.
     - serious as a gap in the port table
     - The port table states the input common mode, which keeps the comparator near 0.9 V.
     - Rows decision_common_mode and offset_common_mode (comparator and offset benches at input_cm of 0.8 and
       1.0 V, every corner). convert_short at one end of the common mode among the crossings.
   * - 11
     - No transistor run enters the calibration state with a row on it. A decode that blocked the references
       while tsw is high would leave D1 - D2 near zero, and every row would still pass.
     - serious
     - convert_short runs two calibration pairs and two offset conversions at every corner, and holds each pair
       conversion to the design sum of its plate code and the offset to zero.
     - conversion_corners (convert_short)
   * - 12
     - The start-up row took its 5 % band from the same run's final value, so a bias that never starts read
       about 0 us and passed.
     - serious
     - The target is the running tail current of a separate copy of the bias at the same corner, and a case
       that never reaches it prints a figure that fails.
     - bias_startup, and the planted fault startup_kick_off
   * - 13
     - The ENOB budget of 9.8 bits was taken with zero offset and the design weights, where the calibrated sum
       falls on the rounding grid. With fractional weights and an offset, the code's second rounding adds a
       second half LSB of error.
     - serious for the budget
     - The budget is about 9.4 bits from quantization alone and 9.25 with 0.2 LSB of comparator noise. The model
       takes the ENOB of the product's own 10-bit code with the offset that it measures.
     - enob and enob_nominal take the product's 10-bit code with the offset that the engine measured. The
       model bench prints enob_sum_bits beside it, so the loss shows.
   * - 14
     - CI time with the model's rows. A capacitor-8 fault aimed at the 30-point ENOB row would run for about two
       hours on one core, past its time-out.
     - serious
     - The capacitor-8 fault targets the model's ENOB at tt on the nominal array, one run. Each model point is
       kept near a minute.
     - The fault capacitor8_45_units is aimed at enob_nominal, one model point at tt.
   * - 15
     - Reference switches of capacitor 8 three times too weak (15 ns at ss_cold) leave 21 LSB unsettled at the
       next decision against a margin q_7 of 6.5 LSB, yet no row fails, because the DC levels miss the bands of
       wrong codes.
     - serious
     - A settling deck measures u_k, the part of each capacitor's step still unsettled at the next decision, and
       a row holds u_k within half of the next margin at every corner.
     - dac_settling, from the model bench's block runs at every corner and 10 draws. The model adds u_k to the
       next decision's residue.
   * - 16
     - A calibrated bench written as a command that reuses the whole-circuit body. $ROOT is not replaced, the
       co-simulated .vvp is not linked, and an early .include of the schematic comparator wins over the extracted
       one.
     - serious
     - The command writes its own deck with the header and netlist first, links the .vvp by a relative path and
       prints a figure from a net that only the extracted comparator has.
     - The calibrated bench, which prints extracted_tail_v from v(xcore.xcmp.xpreamp_tail), a net that only the
       extracted comparator has. The model bench's block runs print preamp_tail_v from the same net.
   * - 17
     - Crossings run with --at change only supply and temperature, so the passive crossings can't be reached and
       vddd keeps the corner's value.
     - moderate
     - The crossings are corners of a scratch configuration outside signoff/, run one bench at a time.
     - crossings/crossings.toml and doc/crossings.rst
   * - 18
     - The startup bench instantiated sar_preamp and sar_latch directly, so it would go on simulating their
       schematics after the comparator is drawn.
     - moderate
     - The bench instantiates sar_comparator with its clock low.
     - bias_startup on the extracted comparator

Background calibration, the fine code and the drawn blocks
----------------------------------------------------------

A fourth reading took the plan for the background calibration, the triggered mode, the fine code, the logic's power
and the drawn array and macro, and worked cases through it with the project as built. It reran the model with one
line of the logic changed and a short SAR script. A review of the second release (the drawn comparator, the model
and the calibrated run) added rows 24 to 27. Rows 23 to 25 belong to the drawn array and macro, which are not
built yet, and stand in signoff/pending until they are.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Background learning at a fixed step of 2^-8 LSB from weights 3 LSB off needs about 17,000 pairs, 14 % inside
       the 20,000 limit at b = 0, and b = 1 fails.
     - serious
     - The background runs the foreground's step schedule counted in completed background pairs (2^-6 LSB to
       pair 4,095, 2^-8 LSB to 8,191), then holds 2^-(8+b) LSB. en, cal_req and weight writes restart it.
     - The model row background_convergence at every corner and draw. The logic bench learns from 3 LSB off in
       triggered mode.
   * - 20
     - Triggered at 500 kS/s (a start every 32 cycles), the next start is seen at the edge that begins the free
       frame's last cycle, so dropping a free frame at once would drop every one, and no pair would complete.
     - serious
     - A free frame whose last cycle has begun finishes and counts, and the conversion starts at its end, still 5
       cycles after the edge that saw the start. Only a frame with more to go is dropped.
     - The logic bench: a start in every cycle of a background frame, and starts every 16, 32 and 48 cycles with
       register 17 advancing at 32 and 48. The planted fault dropped_frame_kept.
   * - 21
     - The zero-input sum sits on a lattice about 1 LSB apart that 0.1 LSB of comparator noise does not smooth, so
       the offset register sits a quarter LSB from the comparator's own offset even in foreground. A correct
       follower could fail a row against the comparator's offset, and a frozen one pass.
     - serious
     - The model starts the offset 2 LSB off and compares the register with its own mean of zero-input
       conversions at the new temperature, within 0.1 LSB (row 34 has the present measure). A planted fault skips
       the offset update.
     - The model rows background_offset (three draws a corner) and background_offset_nominal, and the planted
       fault background_offset_skipped.
   * - 22
     - CI cannot reach 30 minutes with the additions: convert alone took 26.9 minutes, the runs added up to about
       199 core-minutes, and the plan added more runs.
     - serious
     - convert runs its 16 levels with both counts at zero, the longest runs come first in the configuration, the
       second-temperature offset runs on three draws a corner, and the flow runs on four threads.
     - The CI time, recorded in doc/design_notes.rst and, while over 30 minutes, in signoff/pending.
   * - 23
     - A bottom net's run under the met4 top plate couples about 0.11 fF a um to it, and 1 fF moves a weight by
       0.16 LSB. A c1 or c2 unit 35 um from the array's edge would gain +0.63 LSB against a 0.43 LSB margin.
     - serious
     - c0 to c3 at the bottom-net edge, no bottom run under the top plate unshielded, each bottom net's coupling
       printed, weight_margin on the extracted array.
     - Not built yet: the drawn array.
   * - 24
     - The comparator's supplies are narrow with single vias and one small pin each, about 107 Ohm from the vssa
       pin to the latch tail in an RC extraction. Sign-off extracts capacitance only.
     - moderate
     - Wide straps with via arrays, the returns joined at the pin, pins on two sides, one scratch RC run recorded.
     - Not built yet: the comparator's layout repairs go with the drawn array.
   * - 25
     - The comparator's wiring is not mirrored (the inp strap 9.9 um, inn 7.3 um), so the inputs differ by 14.5 %
       in capacitance. The extracted offset with no mismatch is 0.05 to 0.08 LSB, so the cost today is small.
     - minor
     - Mirror the straps and tracks, and tie the dummies off the preamplifier outputs, when the cell is next
       drawn.
     - Not built yet: the comparator's layout repairs go with the drawn array.
   * - 26
     - The 10-bit code's second rounding gives it a gain error of about +0.1 % that no row sees, since ENOB fits gain
       out and the model and the transistors share the logic.
     - moderate
     - The fine code, round(4 (512 + D - offset)) after its own half step of 512.125 LSB. The model bench prints
       the gain and offset error of both formats from its DC levels.
     - The model row enob_fine, and the model bench's printed gain and offset errors. The datasheet's static table
       of both formats goes with the assembled macro.
   * - 27
     - cal_fail is printed by the model bench but held by no row. The model's kT/C took the array alone rather than
       the capacitance with the top plate's attenuation (0.0219 against 0.0226 LSB). u_k is taken against the
       design weights' steps, and the offset and noise decks draw their mismatch in another order than the core
       deck.
     - minor
     - A row on cal_fail after the power-up calibration. The model takes kT/C with the attenuation that the block
       runs measure, and its comments say which figure comes from which draw.
     - The model row calibration_flag at every corner and draw.

The smaller cases of the fourth reading were each fixed in the plan and the logic: the fine code rounds after its
own half step, a failed range check freezes the background until cal_req or a register write (since with both
counts at zero no foreground run comes), each background restart makes W_9 512 LSB less the others again, so
restored weights that do not sum to 512 are mended, a stolen frame in continuous mode leaves one sample out of the 1
us grid, which the datasheet states, and the triggered transistor run repeats one background code after conversions
of opposite full-scale inputs and compares them (row 33 has the present measure).

The third release
-----------------

A review of the third release (background calibration, triggered conversions and the fine code) ran the logic in a
testbench of its own through every start phase of every frame kind, held starts, overruns, restarts, clamps and
register 17 past its wrap, read the triggered run's deck and figures, and probed the model's background offset at two
CI points with seven noise seeds. Rows 28 to 30 are logic faults, and each has a logic-bench case that failed on the
earlier logic (doc/design_notes.rst has the lines it printed). Rows 31 to 34 are benches that measured less than
their rows named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Triggered, background on, both counts non-zero: cal_req seen in cycle 14 of a frame and start in cycle 15.
       The foreground lead frame follows, start_pending stays 0, and the start is lost without overrun, in free,
       pair and conversion frames alike.
     - serious
     - A start seen in a frame's last cycle is scheduled ahead of the lead frame. Its conversion runs, and the
       foreground run follows it.
     - The logic bench's cases of cal_req and a start in cycles 14 and 15 of a second frame, a conversion and a
       pause frame, each checking the sampling instant, the code, overrun and cal_busy rising with the valid.
   * - 29
     - b = 3, no starts: when the wrapping register 17 reaches 4,095 and 8,191 again, the step gear falls back, so
       4,096 pairs in every 65,536 step by 2^-8 LSB instead of 2^-11 and the range check is off meanwhile.
     - serious
     - A gear is entered only from the gear before it.
     - The logic bench, with register 17 preset to 65,533, 4,093 and 8,189 at the held step, checks every step of
       the next eight pairs.
   * - 30
     - Continuous, background on, s = 7: W_5 written in cycle 12 of a lead frame also lands in W_9, and the next
       1,023 conversions read 587 for 812. The foreground lead with a non-zero pair count takes the same path.
     - serious
     - The lead frame's W_9 write yields to a register write. In background the write's restart brings a new lead
       frame, which sets W_9 to 512 LSB less the others. In foreground W_9 keeps its value until the next lead.
     - The logic bench: W_5 written in cycle 12 of a background lead at s = 7 and s = 1, and of a foreground lead
       with two pairs, on the +300 LSB example.
   * - 31
     - trigger_latency subtracted two readings of the shim's own edge counter, so a slow or missing tsw edge in the
       transistors passed.
     - moderate
     - The triggered deck measures the delay from each clock edge that saw start to the fall of tsw in the core
       (after its bridge, output cell and control buffer), in ns, and the cycles are that delay in clock periods.
       A missing fall fails.
     - The row trigger_latency (tt).
   * - 32
     - The triggered deck wrote the weights and offset at their reset values, so a lost or misaddressed write
       passed.
     - moderate
     - W_5 and the offset are written 3 LSB above their reset values and W_9 3 LSB below, read back through the
       port before en, and the expected codes and D1 - D2 come from the written values.
     - The row triggered_conversion (tt), whose script fails on a read-back that differs from the write.
   * - 33
     - background_frame_memory counted differing decisions of one calibration code run twice. The residue before
       d_h is ideally zero, so the comparator's own offset decides that bit, and memory smaller than the offset
       read 0.
     - moderate
     - The top plates' difference at the first decision of both frames, each in LSB at the input with the
       attenuation of its own d_9 step, against a limit of 0.1 LSB. The script checks that each conversion before
       them is at least 0.9 of full scale.
     - The row background_frame_memory (tt).
   * - 34
     - background_offset compared one reading of a register that jitters by about 0.04 LSB rms with one
       256-conversion mean, so a draw whose zero-input sum straddles two lattice points failed by chance about
       once in twenty seeds. After the temperature moved the model also kept the first temperature's noise.
     - serious
     - The register's mean over its last 256 updates against the mean of 4,096 zero-input conversions made with
       the background on over the same stretch, and the register's jitter printed. A second noise run at the
       other temperature gives the comparator's noise there, and the kT/C takes that end's attenuation.
     - The model rows background_offset and background_offset_nominal, and the planted fault
       background_offset_skipped.
   * - 35
     - At ff_hot with 1.62 V, a 0.8 V common mode lifts the higher top plate near vdda at full scale. The off
       top-switch PMOS leaks, and ENOB falls below 9.
     - serious
     - Common mode must be 0.9 V.
     - conversion_hot_low_supply (0.9 V)

Two smaller faults of the same review were mended with a logic-bench case each: a restart in cycle 15 voided the
next frame as well as the current one, and a pair whose second frame ended after cal_fail had stopped the background
still landed its step. The review also noted that the background's range check is off for its first 8,192 pairs
after a restart, which is intended, since restored weights may start far off, and that a register write keeps the
register's low bits rather than saturating, which the datasheet states.
