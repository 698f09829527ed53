gm: one Gm unit with ideal bench bias, its currents, gm, V* and input-referred noise
* Run with: signoff sim signoff/frontend_sky130.toml gm --corner tt (ss_hot, ff_cold)
* signoff supplies the models, {vdd}, the temperature and the extracted gm_unit. Judged by
* no row. The figures of single devices need their schematic names, so they are read by
* gm_schematic.sp alone.

.include $ROOT/benches/gm.inc

.end
