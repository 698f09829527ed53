rf_max_250: input match and conversion gain of the mixer core at the largest size, f_LO 250 MHz
* Until mixer8 exists this bench holds mixcore_s5 with ideal LO pulses from the bench
* (pending row todo:bench:rf_max). signoff supplies the models, {vdd} and the temperature.

* LO, WINDOW AND TONE
* The window holds 20 LO periods with the baseband tone on its first bin, and settle is
* more than seven time constants of the baseband pole at ss_hot (doc/mixcore_sky130.md).
.param flo = 250meg
.param window = 80n
.param settle = 60n

* GM INPUT LOAD
* 10 weight units a node (an odd node's two a groups, an even node's b group and 3 weight
* units of dummy gates), two units a weight unit at 56 fF each, 1.12 pF in all. 56 fF is an
* early probe's unit (10 um nfet and pfet at L 0.5 um, tt). The drawn unit of
* cells/gm_unit.spice takes 129 fF on the schematic and 177 fF extracted at tt, and NF needs
* about four units a weight unit. The benches keep 1.12 pF until the mixer core is resized
* for that load (todo:rule:bb_gm_load).
.param cgm_unit = 56f
.param cgm = {2*10*cgm_unit}

.include $ROOT/benches/rf_max.inc

.end
