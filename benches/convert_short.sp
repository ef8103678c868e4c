lestra-sar converting 4 DC levels, near both ends and near zero
* code_error_lsb: worst |code - round(512 + vin / LSB)| over the 4 levels (scripts/code_error.py on codes.txt)

.param vdd=1.8 vddd=1.8
.include levels4.inc
.include convert_body.inc

.end
