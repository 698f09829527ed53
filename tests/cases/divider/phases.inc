* EIGHT IDEAL PHASES AT 400 MHz
* With 30 ps edges from 0 to 1.8 V a pulse passes 0.6 V 10 ps into its rise and 20 ps into
* its fall, so the gap at the threshold is slot - width - 40 ps, and width gives 20 ps.
.param vdd = 1.8
.param period = 2.5n
.param slot = {period/8}
.param edge = 30p
.param width = {slot - 60p}
.param vswitch = 0.6
.param settle = 10n
.param periods = 4
.param stop = {settle + (periods + 1)*period}

.csparam period = {period}
.csparam vswitch = {vswitch}
.csparam settle = {settle}
.csparam periods = {periods}
.csparam stop = {stop}
.csparam weight_a = 5
.csparam weight_b = 7
