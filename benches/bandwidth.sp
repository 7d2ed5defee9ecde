Coepac bandwidth: transimpedance -3 dB point and peaking with 10 pF at the input, channel held ready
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
ac dec 40 10 10meg
let z = mag(v(imon))
let z_low = z[0]
let transimpedance_mohm_dc = z_low / 1e6
print transimpedance_mohm_dc
meas ac f3db when z=z_low/sqrt(2) fall=1
let f3db_khz = f3db / 1e3
print f3db_khz
let peaking_db = 20 * log10(vecmax(z) / z_low)
print peaking_db
set wr_singlescale
set wr_vecnames
wrdata bandwidth.txt z
setplot op1
let idd_ua = -(i(Vdda) + i(Vddd)) * 1e6
print idd_ua
.endc
.end
