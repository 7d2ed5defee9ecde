Coepac linearity: DC sweep of the input over +-20 nA, best-fit line, channel held ready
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
Itest 0 in dc 0

.control
optran 0 0 0 100n 400u 0
dc Itest -20n 20n 1n
let x = v-sweep
let y = v(imon)
let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) * mean(x))
let offset = mean(y) - slope * mean(x)
let residual = y - (offset + slope * x)
let error_pct_fs = 100 * vecmax(abs(residual)) / (slope * 20n)
let transimpedance_mohm_dc = slope / 1e6
print transimpedance_mohm_dc error_pct_fs
.endc
.end
