lestra-sar triggered by start, with background calibration between four conversions
* Registers from tests/cases/triggered_registers.txt (W_5 and the offset 3 LSB above their reset values, W_9 3 LSB
* below) and read back through the port before the first frame, control 3, frames planned by scripts/gen_levels.py
* scripts/triggered_error.py reads codes.txt and the measures in run.log, fails unless every register reads back
* as written, and prints:
*   code_error_lsb       the worst of |code - expected| over the 4 conversions and |(D1 - D2) - expected|
*                        of the pair. The expected code is round(512 + vin / LSB) and the expected D1 - D2
*                        is S1 - S2 of the design weights, each plus what the written weights and offset
*                        add to the decisions of its own frames.
*   frame_memory_lsb     top_p - top_n at the first decision of the two frames of one calibration code
*                        that follow conversions of opposite full scales, each in LSB at the input with
*                        the attenuation of their d_9 steps, less each other
*   decisions_differing  decisions of the second of those frames that differ from those of the first
*   latency_ns           from the clock edge that sees start to tsw falling in the core (xcore.tsw_a)
*   latency_cycles       that delay in clock periods, to the nearest whole one, once for each start

.param vdd=1.8 vddd=1.8
.include triggered.inc
.include convert_body.inc

.end
