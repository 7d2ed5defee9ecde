Coepac linearity: input stepped over +-20 nA in 5 nA steps, best-fit line, channel held ready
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

* a quasi-static sweep: nine 50 us levels from -20 nA to +20 nA, each read over its last 20 us,
* because a DC sweep of the whole channel needs a transient operating point at every step
Itest 0 in pwl(0 -20n 50u -20n 50.1u -15n 100u -15n 100.1u -10n 150u -10n 150.1u -5n 200u -5n 200.1u 0
+ 250u 0 250.1u 5n 300u 5n 300.1u 10n 350u 10n 350.1u 15n 400u 15n 400.1u 20n 450u 20n)

.save imon i(Vdda) i(Vddd)
.tran 0.2u 450u

.control
* the ready state: coepac.ready gives the end state of a plain transient from zero as nodesets, and a
* short transient operating point without a ramp settles the nets that only leakage holds
optran 1 0 0 200n 20u 0
run
let x = vector(9)
let y = vector(9)
let step = 0
repeat 9
  let start = 30u + 50u * step
  let stop = 50u + 50u * step
  meas tran level avg v(imon) from=$&start to=$&stop
  let x[step] = -20n + 5n * step
  let y[step] = level
  let step = step + 1
end
let slope = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) * mean(x))
let offset = mean(y) - slope * mean(x)
let residual = y - (offset + slope * x)
let error_pct_fs = 100 * vecmax(abs(residual)) / (slope * 20n)
let transimpedance_mohm = slope / 1e6
meas tran idda avg i(Vdda) from=230u to=250u
meas tran iddd avg i(Vddd) from=230u to=250u
let idd_ua = -(idda + iddd) * 1e6
print transimpedance_mohm error_pct_fs idd_ua
.endc
.end
