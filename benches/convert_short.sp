lestra-sar converting 4 DC levels after two calibration pairs and two offset conversions
* scripts/code_error.py reads codes.txt and prints code_error_lsb, the worst of:
*   level_error_lsb  |code - round(512 + vin / LSB)| over the 4 levels
*   pair_error_lsb   |D - S| over the 4 pair conversions, D read from the logic's accumulator and
*                    S the design weights of the logic summed with the plate code's signs
*                    (+W_k for a bit at 1, which holds vrefp on the p side while vcm is sampled)
*   offset_lsb       the offset that the logic measured, against zero; the run fails unless
*                    it is the mean of the two offset conversions' sums
* ivdda_ua: mean vdda current over the 4 conversions

.param vdd=1.8 vddd=1.8
.include levels4.inc
.model logic_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/sar_shim.vvp" "+calibration_pairs=2" "+offset_conversions=2"]
* start held low, since the logic converts back to back
vstart start 0 0
.include convert_body.inc

.end
