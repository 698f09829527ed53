gm: one Gm unit with ideal bench bias on the schematic, with the figures of its devices
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.param celsius = 27
.temp {celsius}
.include ../cells/gm_unit.spice
.include gm.inc

* DEVICES
* This block runs after the body's own, whose last plot holds the noise at baseband. The
* body's third AC run, ac3, is the one at baseband.
.control
let gm_nmos = @m.xunit.xmn.msky130_fd_pr__nfet_01v8[gm]
let gm_pmos = @m.xunit.xmp.msky130_fd_pr__pfet_01v8[gm]
let gm_devices = gm_nmos + gm_pmos
let vstar_devices = 2*op1.current_pmos/gm_devices
let coupling = ac3.gm/gm_devices
let cgg_nmos = @m.xunit.xmn.msky130_fd_pr__nfet_01v8[cgg]
let cgg_pmos = @m.xunit.xmp.msky130_fd_pr__pfet_01v8[cgg]
print gm_nmos gm_pmos gm_devices vstar_devices coupling cgg_nmos cgg_pmos

* NOISE SHARES AT BASEBAND
* The thermal factors are the channel noise over 4kT gm of each device.
let share_nmos_thermal = (onoise.m.xunit.xmn.msky130_fd_pr__nfet_01v8.id/onoise_spectrum)^2
let share_nmos_flicker = (onoise.m.xunit.xmn.msky130_fd_pr__nfet_01v8.1overf/onoise_spectrum)^2
let share_pmos_thermal = (onoise.m.xunit.xmp.msky130_fd_pr__pfet_01v8.id/onoise_spectrum)^2
let share_pmos_flicker = (onoise.m.xunit.xmp.msky130_fd_pr__pfet_01v8.1overf/onoise_spectrum)^2
let kelvin = op1.celsius + 273.15
let thermal_factor_nmos = onoise.m.xunit.xmn.msky130_fd_pr__nfet_01v8.id^2/(4*boltz*kelvin*gm_nmos)
let thermal_factor_pmos = onoise.m.xunit.xmp.msky130_fd_pr__pfet_01v8.id^2/(4*boltz*kelvin*gm_pmos)
print share_nmos_thermal share_nmos_flicker share_pmos_thermal share_pmos_flicker
print thermal_factor_nmos thermal_factor_pmos
.endc

.end
