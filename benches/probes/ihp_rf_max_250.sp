ihp_rf_max_250: input match and conversion gain of the SG13G2 mixer core at the largest size, f_LO 250 MHz

* LO, WINDOW AND TONE
* The window holds 20 LO periods with the baseband tone on its first bin, as on SKY130.
.param flo = 250meg
.param window = 80n
.param settle = 60n

* GM INPUT LOAD
* Four units a weight unit, the count that NF needs on SKY130, and 10 weight units a node.
* A unit is 139 fF, the estimated SG13G2 unit of ihp_gm_load.sp at tt.
.param cgm_unit = 139f
.param units = 4
.param cgm = {units*10*cgm_unit}

.include $ROOT/benches/rf_max.inc

.end
