* track: full-scale track settling at the sampling instant

.include track_body.inc

* The run ends just after the sampling instant. The levels after it belong to benches/track_tau.sp.
.tran 0.05n 275n 0 0.2n

* error_lsb: track settling error at the sampling instant, in LSB of 2.34375 mV.
* The probe y is the differential sampled voltage, each bottom plate less its top
* plate weighted by the capacitor's design units over 341.66, p side less n side.
* Fully settled it equals vinp - vinn at the sources, so the error is the distance
* between the two at the start of the tsw edge, 250 ns after the -FS to +FS step.
.meas tran y_sample find v(y) at=270n
.meas tran inp_sample find v(inp_source) at=270n
.meas tran inn_sample find v(inn_source) at=270n
.meas tran error_lsb param='abs(y_sample-inp_sample+inn_sample)/2.34375e-3'

.end
