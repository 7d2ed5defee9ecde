Coepac noise: input-referred noise 10 Hz to 10 kHz with 10 pF at the input, channel held ready (.noise estimate)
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
set wr_singlescale
set wr_vecnames
* the ready state: coepac.ready gives the end state of a plain transient from zero as nodesets, and a
* short transient operating point without a ramp settles the nets that only leakage holds
optran 1 0 0 200n 20u 0
* KLU, which the other analyses use, has no transposed solve, so the noise analysis runs on Sparse;
* its operating point is kept as plot op1
option sparse
noise v(imon) Itest dec 20 10 10k 1
setplot noise1
let transimpedance_mohm_dc = onoise_spectrum[0] / inoise_spectrum[0] / 1e6
print transimpedance_mohm_dc
wrdata noise.txt inoise_spectrum
setplot noise2
print all > noise_contributions.txt
setplot op1
print v(in) v(xdut.clamp) v(xdut.tia_out) v(imon)
let idd_ua = -(i(Vdda) + i(Vddd)) * 1e6
print idd_ua
.endc
.end
