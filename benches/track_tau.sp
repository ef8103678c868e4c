* track_tau: track time constant at three input levels, for the datasheet's curve

.include track_body.inc

.tran 0.05n 1045n 0 0.2n

* tau_lo_ns, tau_mid_ns, tau_hi_ns: track time constant with both inputs at 0.3, 0.9
* and 1.5 V. After 150 ns at the level, vinp steps up and vinn down by 5 mV with a
* 1 ns edge. The time constant is the area under the normalised error of y over the
* next 80 ns, ten time constants or more, less half the edge. For a single pole this is
* its time constant, and in general it is the lag of the samples behind a slow input.
.meas tran y_lo find v(y) at=480n
.meas tran area_lo integ v(y) from=480n to=560n
.meas tran tau_lo_ns param='(((y_lo+0.01)*8e-8-area_lo)/0.01-0.5e-9)*1e9'
.meas tran y_mid find v(y) at=720n
.meas tran area_mid integ v(y) from=720n to=800n
.meas tran tau_mid_ns param='(((y_mid+0.01)*8e-8-area_mid)/0.01-0.5e-9)*1e9'
.meas tran y_hi find v(y) at=960n
.meas tran area_hi integ v(y) from=960n to=1040n
.meas tran tau_hi_ns param='(((y_hi+0.01)*8e-8-area_hi)/0.01-0.5e-9)*1e9'

.end
