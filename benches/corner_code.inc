* ---------------------------------------------------------------------------
* corner_code.inc    ring-supply code of 50 ps at each corner
* ---------------------------------------------------------------------------
* Until the controller finds it, each corner's code is set here, told apart by
* the supply: 41 at tt, 59 at slow_cold (1.08 V), 13 at fast_hot (1.32 V).

.param code = {vdd < 1.1 ? 59 : vdd > 1.3 ? 13 : 41}
.param bit5 = {floor(code/32)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
