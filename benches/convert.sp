lestra-sar converting 16 DC levels at 1 MS/s with its reset weights
* scripts/code_error.py reads codes.txt and prints code_error_lsb, the worst of:
*   level_error_lsb  |code - round(512 + vin / LSB)| over the 16 levels
*   pair_error_lsb   |D - S| over the 2 conversions of the one calibration pair, as in convert_short
* stimulus_lsb: D1 - D2 of the calibration pair, near 2 W_5 = 35.97 LSB when the array is right
* ivdda_ua: mean vdda current over the 16 conversions

.param vdd=1.8 vddd=1.8
.include levels16.inc
.model logic_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/sar_shim.vvp" "+calibration_pairs=1" "+offset_conversions=0"]
.include convert_body.inc

.end
