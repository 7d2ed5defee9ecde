Coepac transfer: transimpedance, full-scale error and active current, whole channel with the sequencer
.include channel.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=0 vref_level=1.4

* supplies ramped up from zero: the run starts with no operating point (uic), because the
* latches and the high-impedance input make ngspice's own operating point fail at some corners
Vdda vdda 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 2u {vddd})

* pd released at 5 us
Vpd pd 0 pwl(0 {vddd} 5u {vddd} 5.005u 0)

* vcmd at the low end of its range, then at the high end from 470 us
Vcmd vcmd_source 0 pwl(0 {vref_level-0.2} 470u {vref_level-0.2} 470.1u {vref_level+0.2})

* electrode: 10 pF and the test current, 80 us levels after wake-up, each read over its last 20 us.
* the readings wait 250 us after vcmd moves, eight time constants of the command filter at slow_cold,
* because the electrode capacitance draws current while clamp follows it
Celectrode in 0 10p
Itest 0 in pwl(0 0 150u 0
+ 150.1u 2n 230u 2n 230.1u -2n 310u -2n 310.1u 20n 390u 20n 390.1u -20n 470u -20n
+ 470.1u 0 720u 0
+ 720.1u 2n 800u 2n 800.1u -2n 880u -2n 880.1u 20n 960u 20n 960.1u -20n 1040u -20n)

.option method=gear reltol=1e-4
.save imon xdut.clamp vcmd vref ready pd bias_ok vdda_ok overload overload_flag xdut.xdiffamp.negative i(Vdda) i(Vddd)
.tran 0.2u 1040u uic

.control
run
meas tran idd_total avg i(Vdda) from=110u to=150u
meas tran iddd_total avg i(Vddd) from=110u to=150u
let channel_idd_ua = -(idd_total + iddd_total) * 1e6
print channel_idd_ua

* the sequencer's inputs from the channel, for its own supply current on transistors (coepac/logic_current.py)
meas tran logic_pd_v avg v(pd) from=110u to=150u
meas tran logic_bias_ok_v avg v(bias_ok) from=110u to=150u
meas tran logic_vdda_ok_v avg v(vdda_ok) from=110u to=150u
meas tran logic_overload_v avg v(overload) from=110u to=150u

meas tran ready_at when v(ready)=0.6 rise=1
meas tran clamp_low avg v(xdut.clamp) from=110u to=150u
meas tran vcmd_low avg v(vcmd) from=110u to=150u
meas tran clamp_high avg v(xdut.clamp) from=680u to=720u
meas tran vcmd_high avg v(vcmd) from=680u to=720u
let clamp_error_mv = max(abs(clamp_low - vcmd_low), abs(clamp_high - vcmd_high)) * 1e3
print clamp_error_mv

* readings, last 20 us of each level
meas tran low_p2 avg v(imon) from=210u to=230u
meas tran low_m2 avg v(imon) from=290u to=310u
meas tran low_p20 avg v(imon) from=370u to=390u
meas tran low_m20 avg v(imon) from=450u to=470u
meas tran high_p2 avg v(imon) from=780u to=800u
meas tran high_m2 avg v(imon) from=860u to=880u
meas tran high_p20 avg v(imon) from=940u to=960u
meas tran high_m20 avg v(imon) from=1020u to=1040u

let slope_low = (low_p2 - low_m2) / 4n
let slope_high = (high_p2 - high_m2) / 4n
let transimpedance_mohm = (slope_low + slope_high) / 2e6
print transimpedance_mohm

let middle_low = (low_p2 + low_m2) / 2
let middle_high = (high_p2 + high_m2) / 2
let error_low_p = (low_p20 - middle_low - slope_low * 20n) / (slope_low * 20n)
let error_low_m = (low_m20 - middle_low + slope_low * 20n) / (slope_low * 20n)
let error_high_p = (high_p20 - middle_high - slope_high * 20n) / (slope_high * 20n)
let error_high_m = (high_m20 - middle_high + slope_high * 20n) / (slope_high * 20n)
let fullscale_error_pct = 100 * max(max(abs(error_low_p), abs(error_low_m)), max(abs(error_high_p), abs(error_high_m)))
print fullscale_error_pct

* current that A2 sources at +20 nA: mDAC, own feedback leg, estimated from node voltages
meas tran vref_p20_low avg v(vref) from=370u to=390u
meas tran neg_p20_low avg v(xdut.xdiffamp.negative) from=370u to=390u
meas tran vref_p20_high avg v(vref) from=940u to=960u
meas tran neg_p20_high avg v(xdut.xdiffamp.negative) from=940u to=960u
let a2_load_low_ua = ((low_p20 - vref_p20_low) / 50k + (low_p20 - neg_p20_low) / 200k) * 1e6
let a2_load_high_ua = ((high_p20 - vref_p20_high) / 50k + (high_p20 - neg_p20_high) / 200k) * 1e6
print a2_load_low_ua a2_load_high_ua
* the overload detector stays quiet at full scale with vcmd at both ends: its output before the
* synchroniser from ready to the end, and the sequencer's flag
let clamp_off_mv = abs(v(xdut.clamp) - v(vref)) * 1e3
meas tran overload_max max v(overload) from=100u to=1040u
meas tran flag_max max v(overload_flag) from=0 to=1040u
let overload_tripped = (overload_max gt 0.5) + (flag_max gt 0.5)
print overload_tripped
meas tran clamp_peak_mv max clamp_off_mv from=100u to=1040u
.endc
.end
