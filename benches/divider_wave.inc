* WAVEFORMS FOR benches/divider_measure.tcl
* The including deck sets period, vswitch, settle, periods and the weights weight_a and
* weight_b as .csparam, and runs tran with a maximum step that resolves the LO edges, since
* crossings are interpolated linearly.
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata divider.wave v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
print period vswitch settle periods weight_a weight_b > divider.window
