Coepac overload detector: window trip points on clamp against vref, current, output while unbiased
.param vdd=3.3 vref_level=1.4

Vdda vdda 0 {vdd}
Vdetector vdda vdda_detector 0
Vref vref_source 0 {vref_level}
Rref vref_source vref 50

* bias enable low until 10 us, so the detector first sits unbiased
Ven en_source 0 pwl(0 0 10u 0 10.1u {vdd})
Ven_n en_n_source 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
Ren en_source en 1k
Ren_n en_n_source en_n 1k
Xbias en en_n bias_ok ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias
Cbias_ok bias_ok 0 20f

* the other lines into diodes like the amplifiers' own
Xload2 ib2 ib2 vdda vdda sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload3 ib3 ib3 vdda vdda sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload4 ib4 ib4 vdda vdda sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload5 ib5 ib5 vdda vdda sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* clamp from an op-amp-like source: ramps of 1 mV/us through each trip point and back, then a
* 0.6 V step with a 0.2 us edge
Vclamp clamp_source 0 pwl(0 0 30u 0 35u 0.33 40u 0.33 270u 0.56 500u 0.33 505u 0 510u 0 515u -0.33 520u -0.33
+ 750u -0.56 980u -0.33 985u 0 1000u 0 1000.2u 0.6 1010u 0.6 1010.2u 0)
Eclamp clamp_level 0 vol='v(clamp_source) + v(vref)'
Rclamp clamp_level clamp 1k
Cclamp clamp 0 1p

Xdetector clamp vref ib6 en_n over vdda_detector 0 overload
Cover over 0 50f

Ehalf half 0 vdda 0 0.5

.save over clamp vref half i(Vdetector) i(Vref)
.tran 200n 1020u

.control
run
let excursion = v(clamp) - v(vref)
meas tran unbiased_over max v(over) from=2u to=9u
meas tran start_over max v(over) from=10u to=30u
meas tran unbiased_a avg i(Vdetector) from=2u to=9u
meas tran active_a avg i(Vdetector) from=25u to=30u
meas tran vref_load_a avg i(Vref) from=25u to=30u
meas tran upper_rising_s when v(over)=v(half) rise=1 from=35u to=270u
meas tran upper_falling_s when v(over)=v(half) fall=1 from=270u to=505u
meas tran lower_falling_s when v(over)=v(half) rise=1 from=515u to=750u
meas tran lower_rising_s when v(over)=v(half) fall=1 from=750u to=985u
meas tran step_s when v(over)=v(half) rise=1 from=1000u to=1010u
meas tran release_s when v(over)=v(half) fall=1 from=1010u to=1020u
meas tran upper_rising_level find excursion at=upper_rising_s
meas tran upper_falling_level find excursion at=upper_falling_s
meas tran lower_falling_level find excursion at=lower_falling_s
meas tran lower_rising_level find excursion at=lower_rising_s
let upper_rising_mv = upper_rising_level * 1e3
let upper_falling_mv = upper_falling_level * 1e3
let lower_falling_mv = lower_falling_level * 1e3
let lower_rising_mv = lower_rising_level * 1e3
let upper_hysteresis_mv = (upper_rising_level - upper_falling_level) * 1e3
let lower_hysteresis_mv = (lower_rising_level - lower_falling_level) * 1e3
let active_current_ua = active_a * 1e6
let unbiased_current_na = unbiased_a * 1e9
let vref_load_ua = -vref_load_a * 1e6
let step_delay_us = (step_s - 1000e-6) * 1e6
let release_delay_us = (release_s - 1010e-6) * 1e6
let over_unbiased_v = unbiased_over
let over_at_start_v = start_over
print upper_rising_mv upper_falling_mv lower_falling_mv lower_rising_mv
print upper_hysteresis_mv lower_hysteresis_mv active_current_ua unbiased_current_na vref_load_ua
print step_delay_us release_delay_us over_unbiased_v over_at_start_v
.endc
.end
