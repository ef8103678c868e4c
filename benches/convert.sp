lestra-sar converting 16 DC levels at 1 MS/s with its reset weights
* scripts/code_error.py reads codes.txt and prints code_error_lsb, the worst of:
*   level_error_lsb  |code - round(512 + vin / LSB)| over the 16 levels
* ivdda_ua: mean vdda current over the 16 conversions
* Both calibration counts are zero, since convert_short runs the calibration frames at every corner.

.param vdd=1.8 vddd=1.8
.include levels16.inc
.model logic_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/sar_shim.vvp" "+calibration_pairs=0" "+offset_conversions=0"]
* start held low, since the logic converts back to back
vstart start 0 0
.include convert_body.inc

.end
