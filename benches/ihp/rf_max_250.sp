rf_max_250: input match and conversion gain of the SG13G2 mixer core at the largest size, f_LO 250 MHz
* Until mixer8 exists this bench holds mixcore_s5 with ideal LO pulses from the bench
* (pending row todo:bench:ihp_rf_max). signoff supplies the models, {vdd} and the temperature.

* LO, WINDOW AND TONE
* The window holds 20 LO periods with the baseband tone on its first bin, and settle is
* eight time constants of the baseband pole at ss_hot (doc/mixcore_ihp.md).
.param flo = 250meg
.param window = 80n
.param settle = 60n

* GM INPUT LOAD
* Four Gm units a weight unit, the count that NF needs on SKY130, and 10 weight units a node
* (an odd node's two a groups, an even node's b group and 3 weight units of dummy gates). A
* unit is 139 fF, the SKY130 unit's devices on SG13G2 at tt, until an SG13G2 unit is drawn
* (benches/probes/ihp_gm_load.sp).
.param cgm_unit = 139f
.param cgm = {4*10*cgm_unit}

.include $ROOT/benches/rf_max.inc

.end
