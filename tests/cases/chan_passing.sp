passing deck
* ---------------------------------------------------------------------------
* chan_passing.sp    a run that succeeds
* ---------------------------------------------------------------------------

v1 a 0 1
r1 a 0 1k

.control
tran 1n 10n
meas tran current avg i(v1) from=0 to=10n
.endc
.end
