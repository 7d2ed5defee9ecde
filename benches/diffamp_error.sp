Coepac difference amplifier error: imon against vref with no input current, vcmd at both ends of its range, read as input current, one mismatch sample, channel held ready
.include ready.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=0 vref_level=1.4 reset_open=1 vcmd_offset=-0.2

Vcmd vcmd_source 0 {vref_level+vcmd_offset}
Celectrode in 0 10p
Itest 0 in dc 0 ac 1

.option keepopinfo
.control
* the ready state: coepac.ready gives the end state of a plain transient from zero as nodesets, and a
* short transient operating point without a ramp settles the nets that only leakage holds
optran 1 0 0 200n 20u 0

* vcmd at the low end: the ac run keeps its operating point as plot op1, so one transient op serves both;
* values are kept in variables, because each analysis starts a plot of its own
ac lin 1 1 1
let z = real(v(imon))
set z_low = "$&z"
setplot op1
let imon_v = v(imon) - v(vref)
let a1_v = v(xdut.tia_out) - v(xdut.clamp)
let clamp_low_mv = (v(xdut.clamp) - v(vref)) * 1e3
let idd_ua = -(i(Vdda) + i(Vddd)) * 1e6
print clamp_low_mv idd_ua
set imon_low = "$&imon_v"
set a1_low = "$&a1_v"

* vcmd at the high end, same sample
alterparam vcmd_offset = 0.2
reset
* the nodesets now take the end state of a start with vcmd at the high end (coepac.ready --states)
optran 1 0 0 200n 20u 0
ac lin 1 1 1
let z = real(v(imon))
set z_high = "$&z"
setplot op2
let imon_v = v(imon) - v(vref)
let a1_v = v(xdut.tia_out) - v(xdut.clamp)
let clamp_high_mv = (v(xdut.clamp) - v(vref)) * 1e3

* imon - vref read as input current, and the part left once A1's offset, carried through Rf, is taken out
let error_low_pa = $imon_low / $z_low * 1e12
let error_high_pa = imon_v / $z_high * 1e12
let a2_error_low_pa = ($imon_low - $a1_low) / $z_low * 1e12
let a2_error_high_pa = (imon_v - a1_v) / $z_high * 1e12
let transimpedance_mohm_dc = ($z_low + $z_high) / 2e6
print clamp_high_mv error_low_pa error_high_pa a2_error_low_pa a2_error_high_pa transimpedance_mohm_dc
.endc
.end
