Coepac cpamp: A5 with the cpdac, gain-bandwidth against A1, noise, gain, current, power-down
.include ../cells/opamp_ln.spice
.include ../cells/cpdac.spice
.include ../cells/cpamp.spice
.include ../cells/tia.spice
.include ../cells/rf_array.spice

.param vdd=3.3 vref_level=1.4

Vhigh high 0 {vdd}
Vref vref 0 {vref_level}

* open loop, A1 and A5 the same way: dc set through 1 Gohm and 1 F, ac on the non-inverting input
Vdd_a1 vdd_a1 0 {vdd}
Ib_a1 ib_a1 0 1u
Vin_a1 inp_a1 0 dc {vref_level} ac 1
Xa1 inp_a1 inn_a1 out_a1 ib_a1 0 vdd_a1 0 opamp_ln
Rdc_a1 out_a1 inn_a1 1g
Cdc_a1 inn_a1 0 1
* cf to in and the diffamp's input
Cload_a1 out_a1 0 2p

Vdd_ol vdd_ol 0 {vdd}
Ib_ol ib_ol 0 1u
Vin_ol inp_ol 0 dc {vref_level} ac 1
Xa5_ol inp_ol inn_ol vinj_ol ib_ol 0 vdd_ol 0 cpamp
Xdac_ol vinj_ol fb_ol vref 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high vdd_ol 0 cpdac
Rdc_ol fb_ol inn_ol 1g
Cdc_ol inn_ol 0 1
* cinj, far plate on an ac ground
Xcinj_ol vref vinj_ol cap_cmim w=74.8u l=74.8u

* gain from two clamp levels, vref + 0.2 V and vref - 0.2 V, codes 0, 1, 128 and 255
Vclamp_g clamp_g 0 {vref_level + 0.2}
Vdd_g vdd_g 0 {vdd}
Ib_g0 ib_g0 0 1u
Xa5_g0 clamp_g fb_g0 vinj_g0 ib_g0 0 vdd_g 0 cpamp
Xdac_g0 vinj_g0 fb_g0 vref 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high vdd_g 0 cpdac
Ib_g1 ib_g1 0 1u
Xa5_g1 clamp_g fb_g1 vinj_g1 ib_g1 0 vdd_g 0 cpamp
Xdac_g1 vinj_g1 fb_g1 vref high 0 0 high 0 high 0 high 0 high 0 high 0 high 0 high vdd_g 0 cpdac
Ib_g128 ib_g128 0 1u
Xa5_g128 clamp_g fb_g128 vinj_g128 ib_g128 0 vdd_g 0 cpamp
Xdac_g128 vinj_g128 fb_g128 vref 0 high 0 high 0 high 0 high 0 high 0 high 0 high high 0 vdd_g 0 cpdac
Ib_g255 ib_g255 0 1u
Xa5_g255 clamp_g fb_g255 vinj_g255 ib_g255 0 vdd_g 0 cpamp
Xdac_g255 vinj_g255 fb_g255 vref high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 vdd_g 0 cpdac
Cinj_g0 vinj_g0 0 7.5p
Cinj_g1 vinj_g1 0 7.5p
Cinj_g128 vinj_g128 0 7.5p
Cinj_g255 vinj_g255 0 7.5p

* both ends of the clamp range at code 255, vinj at vref +- 1.02 V
Vclamp_top clamp_top 0 {vref_level + 0.34}
Vdd_top vdd_top 0 {vdd}
Ib_top ib_top 0 1u
Xa5_top clamp_top fb_top vinj_top ib_top 0 vdd_top 0 cpamp
Xdac_top vinj_top fb_top vref high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 vdd_top 0 cpdac
Vclamp_bottom clamp_bottom 0 {vref_level - 0.34}
Ib_bottom ib_bottom 0 1u
Xa5_bottom clamp_bottom fb_bottom vinj_bottom ib_bottom 0 vdd_top 0 cpamp
Xdac_bottom vinj_bottom fb_bottom vref high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 vdd_top 0 cpdac

* quiescent current and noise, clamp at vref, codes 0 and 255
Vclamp_q clamp_q 0 dc {vref_level} ac 1
Vdd_q vdd_q 0 {vdd}
Ib_q ib_q 0 1u
Xa5_q clamp_q fb_q vinj_q ib_q 0 vdd_q 0 cpamp
Xdac_q vinj_q fb_q vref 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 high vdd_q 0 cpdac
Cinj_q vinj_q 0 7.5p
Vclamp_n clamp_n 0 dc {vref_level} ac 1
Vdd_n vdd_n 0 {vdd}
Ib_n ib_n 0 1u
Xa5_n clamp_n fb_n vinj_n ib_n 0 vdd_n 0 cpamp
Xdac_n vinj_n fb_n vref high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 vdd_n 0 cpdac
Cinj_n vinj_n 0 7.5p
* A5 alone as a follower into cinj, for its own noise
Vclamp_f clamp_f 0 dc {vref_level} ac 1
Ib_f ib_f 0 1u
Xa5_f clamp_f vinj_f vinj_f ib_f 0 vdd_n 0 cpamp
Cinj_f vinj_f 0 7.5p
* the cpdac alone at code 255, vinj on an ac ground: its noise at fb is its own input-referred share
Vinj_r vinj_r 0 dc {vref_level} ac 1
Xdac_r vinj_r fb_r vref high 0 high 0 high 0 high 0 high 0 high 0 high 0 high 0 vdd_n 0 cpdac

* power-down: en_n high, ib pulled to vdda as the bias cell does, every bit low, vinj parked at vcmd
Vdd_pd vdd_pd 0 {vdd}
Xpull_pd ib_pd 0 vdd_pd vdd_pd sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Vcmd_pd vcmd_pd 0 {vref_level + 0.2}
Xa5_pd vcmd_pd fb_pd vinj_pd ib_pd vdd_pd vdd_pd 0 cpamp
Xdac_pd vinj_pd fb_pd vref 0 vdd_pd 0 vdd_pd 0 vdd_pd 0 vdd_pd 0 vdd_pd 0 vdd_pd 0 vdd_pd 0 vdd_pd vdd_pd 0 cpdac
Rpark_pd vinj_pd vcmd_pd 400k

.control
op
let gain_top = (v(vinj_top) - v(vref)) / (v(clamp_top) - v(vref)) - 1
let gain_bottom = (v(vinj_bottom) - v(vref)) / (v(clamp_bottom) - v(vref)) - 1
let swing_error_pct = max(100 * abs(gain_top / (255/128) - 1), 100 * abs(gain_bottom / (255/128) - 1))
print v(vinj_top) v(vinj_bottom) swing_error_pct
let idd_ua = -i(Vdd_q) * 1e6
print idd_ua
let pd_leak_na = -i(Vdd_pd) * 1e9
let pd_vinj_mv = (v(vinj_pd) - v(vcmd_pd)) * 1e3
print pd_leak_na pd_vinj_mv
print v(xa5_q.x) v(xa5_q.mirror) v(vinj_q) v(clamp_q)

* gain as the slope between the two clamp levels, so that A5's offset drops out
dc Vclamp_g 1.2 1.6 0.4
let gain_0 = (v(vinj_g0)[1] - v(vinj_g0)[0]) / 0.4 - 1
let gain_1 = (v(vinj_g1)[1] - v(vinj_g1)[0]) / 0.4 - 1
let gain_128 = (v(vinj_g128)[1] - v(vinj_g128)[0]) / 0.4 - 1
let gain_255 = (v(vinj_g255)[1] - v(vinj_g255)[0]) / 0.4 - 1
print gain_0 gain_1 gain_128 gain_255
* in steps of cp_code, 1/128 of G each
let error_1 = abs(128 * gain_1 - 1)
let error_128 = abs(128 * gain_128 - 128)
let error_255 = abs(128 * gain_255 - 255)
let gain_error_steps = max(error_1, max(error_128, error_255))
let unity_error_ppm = 1e6 * abs(gain_0)
print error_1 error_128 error_255 gain_error_steps unity_error_ppm

* gain-bandwidth as the gain times frequency at 100 kHz, on the first-order slope of both. A1's own
* 0 dB crossing is not comparable: its zero resistor lifts the slope to a plateau near 4 above about
* 2 MHz with only 2 pF on its output, so that crossing moves to tens of MHz
ac dec 40 1k 1g
let a1_gain = mag(v(out_a1))
let a5_gain = mag(v(vinj_ol))
meas ac a1_slope find a1_gain at=100k
meas ac a5_slope find a5_gain at=100k
let a1_ugf_mhz = a1_slope * 0.1
let gbw_mhz = a5_slope * 0.1
let gbw_ratio = gbw_mhz / a1_ugf_mhz
print a1_ugf_mhz gbw_mhz gbw_ratio
meas ac a1_crossing when a1_gain=1 fall=1
meas ac a5_crossing when a5_gain=1 fall=1
let a1_phase = 180 + 180 / pi * cph(v(out_a1))
let a5_phase = 180 + 180 / pi * cph(v(vinj_ol))
meas ac a1_crossing_phase find a1_phase at=a1_crossing
meas ac a5_crossing_phase find a5_phase at=a5_crossing
let a1_crossing_mhz = a1_crossing / 1e6
let a5_crossing_mhz = a5_crossing / 1e6
print a1_crossing_mhz a5_crossing_mhz a1_crossing_phase a5_crossing_phase
let dc_gain_db = db(a5_gain[0])
print dc_gain_db
* capacitance of A5's input pair on clamp, from the input current of the follower at code 0
let clamp_cap = -imag(i(Vclamp_q)) / (2 * pi * frequency)
meas ac input_cap find clamp_cap at=100k
let input_cap_ff = input_cap * 1e15
print input_cap_ff

* KLU has no transposed solve, so the noise analyses run on Sparse
option sparse
noise v(vinj_f) Vclamp_f dec 10 10 1meg
setplot noise1
* with 10 points a decade from 10 Hz, point 20 is 1 kHz and point 40 is 100 kHz
let noise_white_nv = inoise_spectrum[40] * 1e9
let noise_1k_nv = inoise_spectrum[20] * 1e9
let flicker_ratio = noise_1k_nv / noise_white_nv
print noise_white_nv noise_1k_nv flicker_ratio
noise v(vinj_q) Vclamp_q dec 10 10 1meg
setplot noise3
let noise_code_0_nv = inoise_spectrum[40] * 1e9
print noise_code_0_nv
noise v(vinj_n) Vclamp_n dec 10 10 1meg
setplot noise5
let noise_code_255_nv = inoise_spectrum[40] * 1e9
print noise_code_255_nv
noise v(fb_r) Vinj_r dec 10 10 1meg
setplot noise7
let cpdac_noise_nv = onoise_spectrum[40] * 1e9
print cpdac_noise_nv

.endc
.end
