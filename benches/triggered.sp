lestra-sar triggered by start, with background calibration between four conversions
* Design weights from tests/cases/triggered_registers.txt, control 3, frames planned by scripts/gen_levels.py
* scripts/triggered_error.py reads codes.txt and prints:
*   code_error_lsb       the worst of |code - round(512 + vin / LSB)| over the 4 conversions and
*                        |(D1 - D2) - (S1 - S2)| of the pair, S the design sums of its plate codes
*   decisions_differing  decisions of the second S1 that differ from those of the first
*   latency_cycles       edges from the one that saw start to tsw falling, once for each start

.param vdd=1.8 vddd=1.8
.include triggered.inc
.include convert_body.inc

.end
