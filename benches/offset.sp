Coepac offset: clamp offset of the electrode against the command, one mismatch sample, channel held ready
.include ready.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=0 vref_level=1.4 reset_open=1

Vcmd vcmd_source 0 {vref_level}
Celectrode in 0 10p
Itest 0 in dc 0 ac 1

.option keepopinfo
.control
* the ready state: coepac.ready gives the end state of a plain transient from zero as nodesets, and a
* short transient operating point without a ramp settles the nets that only leakage holds
optran 1 0 0 200n 20u 0
* the ac run keeps its operating point as plot op1, so one transient operating point serves both
ac lin 1 1 1
let transimpedance_mohm_dc = real(v(imon)) / 1e6
print transimpedance_mohm_dc
setplot op1
let clamp_offset_mv = (v(in) - v(vcmd)) * 1e3
let imon_offset_mv = (v(imon) - v(vref)) * 1e3
let idd_ua = -(i(Vdda) + i(Vddd)) * 1e6
print clamp_offset_mv imon_offset_mv idd_ua
.endc
.end
