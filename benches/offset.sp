Coepac offset: clamp offset and compensated fraction, one mismatch sample, channel held ready
.include ready.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=0 vref_level=1.4 reset_open=1

Vcmd vcmd_source 0 {vref_level}
Itest 0 in dc 0 ac 1

* test cell from the electrode to the bath: 10 Mohm access, 10 Gohm membrane. Its membrane capacitance is
* 1 pF, not 100 pF: with 100 pF the membrane was still settling (about 0.3 ms) when the transient op
* ended, and left imon 75 mV off vref. The cell only sets the state for the code; at code 0 it carries no
* dc current, so the clamp offset is that of a bare electrode
Raccess in membrane 10meg
Cmembrane membrane vref 1p
Rmembrane membrane vref 10g

.option keepopinfo
.control
* the ready state: coepac.ready gives the end state of a plain transient from zero as nodesets, and a
* short transient operating point without a ramp settles the nets that only leakage holds
optran 1 0 0 200n 20u 0

* transimpedance and offsets at code 0; values are kept in variables, because each analysis starts a plot of
* its own
ac lin 1 1 1
let z = real(v(imon))
let transimpedance_mohm_dc = z / 1e6
print transimpedance_mohm_dc
set z_code_0 = "$&z"
setplot op1
let clamp_offset_mv = (v(in) - v(vcmd)) * 1e3
let imon_offset_mv = (v(imon) - v(vref)) * 1e3
let idd_ua = -(i(Vdda) + i(Vddd)) * 1e6
print clamp_offset_mv imon_offset_mv idd_ua

* code for 70 % of the 10 Mohm access resistance, from the measured transimpedance
let code_70 = floor(512 * 0.7 * 10e6 / $z_code_0 + 0.5)
print code_70
set code = "$&code_70"
alterparam code = $code
reset
* from the first state's nodesets, without a ramp: the code's bits step and the channel settles within it
optran 1 0 0 200n 20u 0

* gain from imon to clamp through the mDAC and RSf at 1 Hz
ac lin 1 1 1
let mdac_gain = -real(v(xdut.clamp)) / real(v(imon))
let mdac_gain_error_pct = 100 * (mdac_gain / ($code / 512) - 1)
let compensation_pct = 100 * mdac_gain * $z_code_0 / 10e6
print compensation_pct mdac_gain mdac_gain_error_pct
.endc
.end
