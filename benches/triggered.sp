lestra-sar triggered by start, with background calibration between four conversions
* The logic loads the design weights from tests/cases/triggered_registers.txt and runs triggered
* with the background calibration on (control 3). scripts/gen_levels.py plans the frames and
* writes triggered.inc. The first BG_LEAD sees start in its cycle 14 and a conversion at +1.141 V
* follows. S1 of the first pair then sees start in its last cycle, and S2 comes after the
* conversion that follows. The next background frame is dropped by a start in its cycle 7, and
* register 3 is written back with its own value during that conversion, which restarts the
* background schedule. After BG_LEAD and a conversion at -1.144 V, S1 runs again with the same
* plate code.
* scripts/triggered_error.py reads codes.txt and prints:
*   code_error_lsb       the worst of |code - round(512 + vin / LSB)| over the 4 conversions and
*                        |(D1 - D2) - (S1 - S2)| of the pair, S the design sums of its plate codes
*   decisions_differing  decisions of the second S1 that differ from those of the first
*   latency_cycles       edges from the one that saw start to tsw falling, once for each start

.param vdd=1.8 vddd=1.8
.include triggered.inc
.include convert_body.inc

.end
