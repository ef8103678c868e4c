Crossings
=========

The sign-off corners pair slow transistors with the low supply, cold and high resistance and capacitance, and
fast transistors with the high supply, heat and low resistance and capacitance. The specification's ranges also
allow every other pairing, so each block's shortest bench was run once at four crossings, outside CI. They are
corners of crossings/crossings.toml, which includes the sign-off configuration and adds:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdda and vddd (V)
     - Temperature (C)
     - Resistance and capacitance
   * - ss_cold_lowrc
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_lowv
     - ff
     - 1.62
     - 125
     - low
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
   * - ff_cold_highrc
     - ff
     - 1.98
     - -40
     - high

Each bench was run as ``signoff sim crossings/crossings.toml BENCH --corner CROSSING`` (with ``--samples 0`` for
the offset bench and ``--samples 2`` for the weights bench), so every figure below is from the extracted comparator
with every other block a schematic. convert_short at one end of the input common mode was run as ``signoff sim
signoff/sar.toml convert_short --corner ss_cold --at input_cm=1.0``, which leaves the comparator at about 0.80 V.

Results
-------

The figures are those of the final circuit. Two crossings first missed a row, and the next section says how.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss_cold_lowrc
     - ff_hot_lowv
     - ss_hot
     - ff_cold_highrc
   * - comparator, decision at 1 mV (ns)
     - 10
     - 1.09
     - 0.99
     - 1.64
     - 0.42
   * - comparator, decision at input_cm 0.8 / 1.0 V (ns)
     - 10
     - 1.11 / 1.08
     - 1.03 / 0.95
     - 1.72 / 1.51
     - 0.42 / 0.42
   * - comparator, tail headroom at input_cm 1.0 V (V)
     -
     - 0.152
     - 0.284
     - 0.231
     - 0.223
   * - offset, no mismatch, at input_cm 0.8 / 1.0 V (LSB)
     - 8
     - 0.025 / 0.054
     - 0.024 / 0.027
     - 0.022 / 0.031
     - 0.101 / 0.138
   * - noise, .noise estimate (LSB rms)
     - 0.3, stretch
     - 0.099
     - 0.137
     - 0.129
     - 0.094
   * - track, settling error (LSB)
     - 0.5
     - 4.1e-5
     - 0.107
     - 0.0022
     - 4.6e-5
   * - startup, ready (us)
     - 2
     - 0.079
     - 0.066
     - 0.087
     - 0.076
   * - weights, smallest margin, 2 samples (LSB)
     - above 0
     - 0.433
     - 0.433
     - 0.514
     - 0.514
   * - settling, worst u_k over half its margin
     - 1
     - 0.0042
     - 0.0013
     - 0.0024
     - 0.0033
   * - convert_short, code error (LSB)
     - 2
     -
     - 1.06
     - 1
     -

convert_short at ss_cold with input_cm = 1.0 V gave a code error of 0.53 LSB, every level exact and the pair
sums within the rounding of the eleventh decision.

Runs that missed
----------------

Track settling at ff_hot_lowv, 0.65 LSB
   The plate tracking 1.5 V sat 1.4 mV low. Scratch runs of the same deck found the current in the vcm
   transmission gate's lvt PMOS: with the plate at 1.5 V and its gate at 1.62 V, the 0.35 um device leaked 1.4 uA
   a side at 125 C through the 1 kOhm source. At ff_hot the gate is at 1.98 V and the leakage is negligible. The
   PMOS is now 0.5 um long and 1.42 times wider, which leaked about 8 times less in the same scratch run, and the
   track bench reads 0.107 LSB there. The case is now the row track_settling_hot_low_supply (ff_hot at 1.62 V).

convert_short at ff_hot_lowv, 5 LSB
   Every level was right but the two near full scale, which lost 3 and 5 LSB. Scratch decks of a single
   conversion at +1.141 V gave code 995 against 999 with or without changes to the input switches, 1000 with the
   top switch's PMOS taken out and 999 with that PMOS at 0.5 um. After sampling a full-scale input, one top plate
   sits near 1.44 V, and the 0.35 um lvt PMOS of the top switch, its gate at 1.62 V, leaked charge into vcm
   until the first decisions brought the plate back. The top switch's PMOS is now 86 um at 0.5 um, the same
   w/l, and its gate inverter is twice as wide. convert_short reads 1.06 LSB there. The longer device is weaker
   at ss_cold, where the track time constant rose from 7.2 to 8.4 ns at every input level (track bench), so its
   spread across the range stayed at 0.48 ns. The case is now the row conversion_hot_low_supply (ff_hot with a
   1.62 V analog supply).

Left as it is
-------------

At ff_hot_lowv the two offset conversions read +1.06 LSB, while after that offset was subtracted each of the four
levels came out 1 LSB low. The offset conversions hold the input at the first level, -1.14 V, so the offset that
the logic measures there is not the converter's own by about 1 LSB. A scratch operating point put 1.7 to 2.9 uA of
leakage through the open input switches of capacitor 9 at that corner, which is one candidate; the cause was not
run down, since the figure is within the 2 LSB of the row.

Scratch runs
------------

The causes above were found with scratch copies of the sign-off runs' own decks (run.sp and cells.spice of the run
folder, with signoff's ngspice start-up file), changed as listed and run with ngspice in a folder outside the
project. None of them is kept.

.. list-table::
   :header-rows: 1

   * - Copy of
     - Change
     - Result
   * - track at ff_hot_lowv
     - run to 300 ns, input node and plate voltages measured at the sampling instant
     - vinp 1.43 mV below its source, 0.65 LSB
   * - the same
     - vcm PMOS taken out, or its gate tied to vdda
     - 0.024 LSB without it, 0.65 LSB with its gate at vdda
   * - the same
     - vcm PMOS at l = 0.5 / 0.7 / 1.0 um, 1.43 / 2.0 / 2.86 times wider
     - 0.095 / 0.048 / 0.037 LSB
   * - one sar_bpdrv of capacitor 9 at ff_hot_lowv, operating points
     - input at 1.47 V and trk low, plate on vcm, vrefp or vrefn
     - 1.7, 0.5 and 2.9 uA through the open input switches
   * - convert_short at ff_hot_lowv, cut to one conversion at +1.141 V with no calibration
     - as is; input PMOS at 0.5 um; input NMOS at 0.18 um; both
     - code 995 in every case
   * - the same
     - top-switch PMOS taken out; at 86 um and 0.5 um
     - code 1000; code 999
   * - convert_short at ss_hot, cut to 2 us
     - with and without a 0 V source in series with each level source
     - stopped at 900 s; 49 s
