Coepac powerdown: supply current 80 us after pd rises, whole channel with the sequencer
.include channel.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=143 vref_level=1.4

* supplies ramped up from zero: the run starts with no operating point (uic), because the
* latches and the high-impedance input make ngspice's own operating point fail at some corners
Vdda vdda 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 2u {vddd})

* pd released at 5 us and raised again at 100 us, once the channel is ready
Vpd pd 0 pwl(0 {vddd} 5u {vddd} 5.005u 0 100u 0 100.005u {vddd})

Vcmd vcmd_source 0 {vref_level}
Celectrode in 0 10p
Itest 0 in 10n

* the bias block on its own supply in power-down, to show its own current
Vdda_bias vdda_bias 0 {vdd}
Vbias_off bias_off 0 0
Vbias_on bias_on 0 {vdd}
Xbias_alone bias_off bias_on bias_ok_alone ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda_bias 0 bias
Xload1 ib1 ib1 vdda_bias vdda_bias sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload2 ib2 ib2 vdda_bias vdda_bias sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload3 ib3 ib3 vdda_bias vdda_bias sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload4 ib4 ib4 vdda_bias vdda_bias sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload5 ib5 ib5 vdda_bias vdda_bias sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload6 ib6 ib6 vdda_bias vdda_bias sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload7 ib7 ib7 vdda_bias vdda_bias sg13_hv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cok_alone bias_ok_alone 0 20f

.save ready pd bias_ok vdda_ok overload i(Vdda) i(Vddd) i(Vdda_bias)
.tran 0.2u 190u uic

.control
run
meas tran ready_at when v(ready)=0.6 rise=1
meas tran ready_off when v(ready)=0.6 fall=1
meas tran idda avg i(Vdda) from=180u to=190u
meas tran iddd avg i(Vddd) from=180u to=190u
meas tran ibias avg i(Vdda_bias) from=180u to=190u
let channel_idd_ua = -(idda + iddd) * 1e6
let idd_vddd_na = -iddd * 1e9
let bias_own_na = -ibias * 1e9
print channel_idd_ua idd_vddd_na bias_own_na

* the sequencer's inputs from the channel, for its own supply current on transistors (coepac/logic_current.py)
meas tran logic_pd_v avg v(pd) from=180u to=190u
meas tran logic_bias_ok_v avg v(bias_ok) from=180u to=190u
meas tran logic_vdda_ok_v avg v(vdda_ok) from=180u to=190u
meas tran logic_overload_v avg v(overload) from=180u to=190u
.endc
.end
