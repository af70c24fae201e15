failing deck
* ---------------------------------------------------------------------------
* chan_failing.sp    a run that fails with exit status 0
* ---------------------------------------------------------------------------
* ngspice reports the missing vector and the failed measure, and still exits 0.

v1 a 0 1
r1 a 0 1k

.control
tran 1n 10n
meas tran code0 find v(b) at=5n
.endc
.end
