Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had only the specification and the
plan. Each finding below names the case that failed, how serious it was, what changed in the plan, and what now
shows it fixed. Where the covering test belongs to a part that is not built yet, the table says which part. The
figures in the failing cases are the reviewers' own, from hand calculation and behavioural scripts, not from this
project's benches.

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
     - The track bench prints tau_lo_ns, tau_mid_ns and tau_hi_ns at every corner. The model's ENOB row, which
       applies tau(v) dv/dt, comes with the model.
   * - 2
     - Every whole-circuit bench. After en the logic always ran 16,384 pairs and 256 offset conversions (33 ms)
       before the first code, about 300 hours on transistors.
     - serious
     - A control register holds both counts (reset 16,384 and 256, zero skips the step). The bench shim writes
       it, and any weights, through the register port before en rises.
     - The convert and convert_short benches, whose shim writes one pair and no offset conversion. The logic
       bench around the model, which runs both paths, comes with the model.
   * - 3
     - The planted fault "input NMOS drawn as nfet_01v8". At the ends of a full-scale step the regular NMOS is
       off or only slightly weaker, so the error stays near 0.01 LSB and the fault is never caught.
     - serious
     - The fault is now the input-switch PMOS gate driven by trk instead of its complement. The side that ends at
       1.5 V stalls near 0.95 V.
     - The fault entry input_pmos_gate_trk against track_settling. It fails the row at tt and ss_cold. At
       ff_hot the lvt NMOS alone still settles the plates in time, so that corner passes (see the design
       notes).
   * - 4
     - The layout fault (one input-pair finger on the other input). The only configuration is of kind models,
       which runs no DRC or LVS, so the fault has nothing to fail.
     - serious
     - The drawn comparator gets its own configuration of kind analog, with the three corners and the decision
       time row, and the layout fault is declared there against LVS.
     - To come with the comparator's layout. It is listed as open in signoff/pending.
   * - 5
     - Convergence over 65,536 pairs with the kit's mismatch and 0.3 LSB of comparator noise. With mu at 2^-8,
       W_9 wandered by up to 0.28 LSB and the row would pass about 4 % of the time.
     - serious
     - A third gear (mu = 2^-10 from pair 8,192) and 10 fraction bits. The final value is the mean over the
       last 4,096 pairs.
     - The three gears are in rtl/sar_logic.sv and the engine test runs through them. The convergence row
       comes with the model.
   * - 6
     - en rises while the bias is still off, so cmp never changes. No weight moves, delta drifts to zero, the
       offset reads -512 LSB, every later code is 1023, and cal_fail stays low.
     - minor
     - cal_fail is also set when delta ends more than 25 % from 2 W_5 or the offset exceeds 16 LSB.
     - The engine test runs a comparator that never decides and checks that cal_fail and the offset flag
       are set. The dead-comparator case of the logic bench comes with the model.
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
     - The model rows, which come with the model.
