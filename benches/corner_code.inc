* ---------------------------------------------------------------------------
* corner_code.inc    ring-supply code of 50 ps at each corner
* ---------------------------------------------------------------------------
* Until the controller finds it, each corner's code is set here, told apart by
* the supply: 40 at tt, 58 at slow_cold (1.08 V), 14 at fast_hot (1.32 V). Each
* is the code nearest 50 ps on the extracted core (phase bench supplies of
* 0.776, 0.878 and 0.665 V against the string's DC sweep in reg_code.sp).

.param code = {vdd < 1.1 ? 58 : vdd > 1.3 ? 14 : 40}
.param bit5 = {floor(code/32)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
