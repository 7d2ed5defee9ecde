Coepac vdda monitor: trip points, dip response, settling after enable, current, output while disabled
.param vdd=3.3 vref_level=1.4 ramp_low=2.7

* en low until 5 us; a 10 us dip to 2.0 V at 30 us; ramps through the trip points from 60 us to
* 460 us; vdda down to 0 V and back up from 500 us with en held high
Vsupply vdda_source 0 pwl(0 {vdd} 30u {vdd} 31u 2.0 39u 2.0 40u {vdd} 60u {vdd} 260u {ramp_low} 460u {vdd}
+ 500u {vdd} 550u 0 560u 0 610u {vdd} 620u {vdd})
Rsupply vdda_source vdda 1
Vmonitor vdda vdda_monitor 0

* en and en_n at vdda level from a level shifter, so they follow vdda
Vstate state 0 pwl(0 0 5u 0 5.01u 1)
Ben en_source 0 v={v(vdda) * v(state)}
Ben_n en_n_source 0 v={v(vdda) * (1 - v(state))}
Ren en_source en 1k
Ren_n en_n_source en_n 1k

Vref vref_source 0 {vref_level}
Rref vref_source vref 50

Xmonitor vref en en_n good vdda_monitor 0 vdda_monitor
* twelve hold gates and a shifter
Cgood good 0 200f

Ehalf half 0 vdda 0 0.5
Ehigh high 0 vdda 0 0.9
Elow low 0 vdda 0 0.1

.save good vdda half high low en i(Vmonitor)
.tran 100n 620u

.control
run
meas tran disabled_good max v(good) from=1u to=5u
meas tran disabled_a avg i(Vmonitor) from=1u to=5u
meas tran enable_s when v(en)=v(half) rise=1
meas tran ready_s when v(good)=v(half) rise=1 from=5u to=30u
meas tran active_a avg i(Vmonitor) from=20u to=28u
meas tran dip_s when v(good)=v(half) fall=1 from=30u to=40u
meas tran edge_start_s when v(good)=v(high) fall=1 from=30u to=40u
meas tran edge_end_s when v(good)=v(low) fall=1 from=30u to=40u
meas tran dip_good max v(good) from=31u to=39u
meas tran falling_s when v(good)=v(half) fall=1 from=60u to=260u
meas tran rising_s when v(good)=v(half) rise=1 from=260u to=460u
meas tran trip_falling_v find v(vdda) at=falling_s
meas tran trip_rising_v find v(vdda) at=rising_s
meas tran below_s when v(vdda)=2.7 fall=1 from=500u to=560u
meas tran above_s when v(vdda)=2.7 rise=1 from=560u to=620u
meas tran low_supply_good max v(good) from=below_s to=above_s
meas tran power_up_s when v(good)=v(half) rise=1 from=560u to=620u
meas tran power_up_trip_v find v(vdda) at=power_up_s
let hysteresis_mv = (trip_rising_v - trip_falling_v) * 1e3
let dip_delay_us = (dip_s - 30e-6) * 1e6
let dip_good_v = dip_good
let good_fall_ns = (edge_end_s - edge_start_s) * 1e9
let enable_to_good_us = (ready_s - enable_s) * 1e6
let active_current_ua = active_a * 1e6
let good_disabled_v = disabled_good
let disabled_current_na = disabled_a * 1e9
let low_supply_good_v = low_supply_good
print hysteresis_mv dip_delay_us good_fall_ns dip_good_v enable_to_good_us active_current_ua
print good_disabled_v disabled_current_na low_supply_good_v
.endc
.end
