Coepac command amplifier: filter time constants in both modes, clamp step on a mode change, supply current, clamp noise
.include ../cells/summer.spice
.include ../cells/cmdamp.spice

.param vdd=3.3 vref_level=1.4
* vcmd about vref, its step at 15 us, and the mode before and after the changes at 20 us and 50 us
.param cmd_level=0 cmd_step=0 return_at=1 fast_before=0 fast_after=0 park_start=1 park_level=1

Vdda vdda 0 {vdd}
Vsupply_cmd vdda vdda_cmd 0
Vref vref_source 0 {vref_level}
Rref vref_source vref 50

* vcmd through 1 kohm, as in the channel benches
Vcmd vcmd_source 0 pwl(0 {vref_level+cmd_level} 15u {vref_level+cmd_level} 15.01u {vref_level+cmd_level+cmd_step}
+ {return_at} {vref_level+cmd_level+cmd_step} {return_at+10n} {vref_level+cmd_level} ac 1)
Rcmd vcmd_source vcmd 1k

* the level shifter's complementary outputs, 20 ns edges
Vfast fast 0 pwl(0 {fast_before*vdd} 20u {fast_before*vdd} 20.02u {fast_after*vdd} 50u {fast_after*vdd}
+ 50.02u {fast_before*vdd})
Vfast_n fast_n 0 pwl(0 {(1-fast_before)*vdd} 20u {(1-fast_before)*vdd} 20.02u {(1-fast_after)*vdd}
+ 50u {(1-fast_after)*vdd} 50.02u {(1-fast_before)*vdd})
* the transients start parked for 10 us, so that the filter hold sets both capacitors to vcmd whatever the
* operating point
Vpark park_n 0 pwl(0 {park_start*vdd} 10u {park_start*vdd} 10.02u {park_level*vdd})
Ven_n en_n 0 0
Vstarted started 0 {vdd}
Vstarted_n started_n 0 0

* bias lines
Ibias_cmd ib_cmd 0 1u
Ibias_buf ib_buf 0 1u
Ibias_sum ib_sum 0 1u

Xcmdamp vcmd vref cmd ib_cmd ib_buf en_n park_n fast fast_n vdda_cmd 0 cmdamp
* sum carries the summer's own resistors only
Xsummer sum cmd clamp vref ib_sum en_n started started_n vdda 0 summer
Cclamp clamp 0 5p

* the operating point at vref + 0.2 V fails at slow_cold without these, and its transient stand-in leaves the
* filter 70 mV short of vcmd
.nodeset v(xcmdamp.filtered)={vref_level+cmd_level} v(xcmdamp.reserve)={vref_level+cmd_level}
+ v(xcmdamp.buffered)={vref_level+cmd_level} v(xcmdamp.negative)={vref_level} v(cmd)={vref_level-2*cmd_level}
+ v(sum)={vref_level} v(clamp)={vref_level+cmd_level}

.control
set wr_singlescale
set wr_vecnames

* supply current at vcmd = vref, slow mode
op
let idd_ua = i(Vsupply_cmd) * 1e6
print idd_ua

* 63 % time of clamp after a 50 mV step, each mode
alterparam park_start = 0
alterparam cmd_step = 0.05
reset
tran 20n 180u
meas tran slow_start find v(clamp) at=14.9u
meas tran slow_end find v(clamp) at=179u
let slow_crossing = v(clamp) - slow_start - 0.632 * (slow_end - slow_start)
meas tran slow_at when slow_crossing=0 rise=1 from=15u
let tau_slow_us = (slow_at - 15.01u) * 1e6
print tau_slow_us
wrdata cmdamp_slow_step.txt v(clamp) v(vcmd) v(xcmdamp.filtered)

alterparam fast_before = 1
alterparam fast_after = 1
reset
tran 5n 50u
meas tran fast_start find v(clamp) at=14.9u
meas tran fast_end find v(clamp) at=49u
let fast_crossing = v(clamp) - fast_start - 0.632 * (fast_end - fast_start)
meas tran fast_at when fast_crossing=0 rise=1 from=15u
let tau_fast_us = (fast_at - 15.01u) * 1e6
print tau_fast_us
wrdata cmdamp_fast_step.txt v(clamp) v(vcmd_source) v(xcmdamp.filtered) v(xcmdamp.reserve)

* mode changes at rest: fast on at 20 us and off at 50 us, at three vcmd levels. the step is clamp - vcmd
* against its resting value before 20 us, so the chain's own offset does not count. vcmd is taken at the
* source, because the switch edges kick the port through its 1 kohm for some nanoseconds
alterparam cmd_step = 0
alterparam fast_before = 0
alterparam fast_after = 1
alterparam cmd_level = -0.2
reset
tran 5n 90u
let error = v(clamp) - v(vcmd_source)
meas tran rest_low avg error from=15u to=20u
let drift = abs(error - rest_low)
meas tran step_low max drift from=20u to=90u
wrdata cmdamp_switch_low.txt v(clamp) v(vcmd_source) v(xcmdamp.filtered) v(xcmdamp.reserve)
let switch_low_mv = step_low * 1e3
print switch_low_mv
set switch_low = "$&switch_low_mv"
let offset_low_mv = rest_low * 1e3
print offset_low_mv

alterparam cmd_level = 0
reset
tran 5n 90u
let error = v(clamp) - v(vcmd_source)
meas tran rest_mid avg error from=15u to=20u
let drift = abs(error - rest_mid)
meas tran step_mid max drift from=20u to=90u
wrdata cmdamp_switch_mid.txt v(clamp) v(vcmd_source) v(xcmdamp.filtered) v(xcmdamp.reserve)
let switch_mid_mv = step_mid * 1e3
print switch_mid_mv
set switch_mid = "$&switch_mid_mv"
let offset_mid_mv = rest_mid * 1e3
print offset_mid_mv

alterparam cmd_level = 0.2
reset
tran 5n 90u
let error = v(clamp) - v(vcmd_source)
meas tran rest_high avg error from=15u to=20u
let drift = abs(error - rest_high)
meas tran step_high max drift from=20u to=90u
wrdata cmdamp_switch_high.txt v(clamp) v(vcmd_source) v(xcmdamp.filtered) v(xcmdamp.reserve)
let switch_high_mv = step_high * 1e3
print switch_high_mv
set switch_high = "$&switch_high_mv"
let offset_high_mv = rest_high * 1e3
print offset_high_mv

compose switch_steps values $switch_low $switch_mid $switch_high
let switch_step_mv = vecmax(switch_steps)
print switch_step_mv

* park hold: parked, vcmd steps up 0.2 V at 15 us, fast mode from 20 to 50 us, vcmd back at 70 us in slow
* mode. both parts of the filter capacitor must sit at vcmd at the end of each mode
alterparam cmd_level = 0
alterparam cmd_step = 0.2
alterparam return_at = 70u
alterparam fast_before = 0
alterparam fast_after = 1
alterparam park_level = 0
reset
tran 20n 90u
let filtered_error = abs(v(xcmdamp.filtered) - v(vcmd))
let reserve_error = abs(v(xcmdamp.reserve) - v(vcmd))
meas tran fast_filtered find filtered_error at=49u
meas tran fast_reserve find reserve_error at=49u
meas tran slow_filtered find filtered_error at=89u
meas tran slow_reserve find reserve_error at=89u
compose hold_errors values slow_filtered slow_reserve fast_filtered fast_reserve
let park_hold_mv = vecmax(hold_errors) * 1e3
print park_hold_mv

* clamp noise at vcmd = vref, each mode. KLU has no transposed solve, so the noise runs on Sparse
alterparam cmd_step = 0
alterparam fast_before = 0
alterparam fast_after = 0
alterparam park_start = 1
alterparam park_level = 1
reset
option sparse
noise v(clamp) Vcmd dec 1 1k 10k 1
setplot previous
let noise_clamp_1k_nv = onoise_spectrum[0] * 1e9
let noise_clamp_10k_nv = onoise_spectrum[1] * 1e9
print noise_clamp_1k_nv noise_clamp_10k_nv
set filetype=ascii
write cmdamp_noise.raw

alterparam fast_before = 1
alterparam fast_after = 1
reset
option sparse
noise v(clamp) Vcmd dec 1 1k 10k
setplot previous
let noise_clamp_fast_1k_nv = onoise_spectrum[0] * 1e9
let noise_clamp_fast_10k_nv = onoise_spectrum[1] * 1e9
print noise_clamp_fast_1k_nv noise_clamp_fast_10k_nv
.endc
.end
