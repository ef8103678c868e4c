lestra-sar converting 16 DC levels at 1 MS/s with its reset weights
* code_error_lsb: worst |code - round(512 + vin / LSB)| over the 16 levels (scripts/code_error.py on codes.txt)
* stimulus_lsb: D1 - D2 of the calibration pair, near 2 W_5 = 35.97 LSB when the array is right
* ivdda_ua: mean vdda current over the 16 conversions

.param vdd=1.8 vddd=1.8
.include levels16.inc
.include convert_body.inc

.end
