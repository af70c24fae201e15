* ---------------------------------------------------------------------------
* corner_code.inc    ring-supply code of 50 ps at each corner
* ---------------------------------------------------------------------------
* Until the controller finds it, each corner's code is set here, told apart by
* the supply: 41 at tt, 59 at slow_cold (1.08 V), 15 at fast_hot (1.32 V). Each
* is the code nearest 50 ps on the extracted core (phase bench supplies of
* 0.780, 0.885 and 0.668 V against the string's DC sweep in reg_code.sp).

.param code = {vdd < 1.1 ? 59 : vdd > 1.3 ? 15 : 41}
.param bit5 = {floor(code/32)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* ring supply of 50 ps on the extracted core, for benches with an ideal vring
.param vring_50ps = {vdd < 1.1 ? 0.885 : vdd > 1.3 ? 0.668 : 0.780}
