Coepac startup: bias from the zero-current state after a long power-down, enable toggled, vdda ramped
.param vdd=3.3 vramp=0

* vdda steady, or ramped from 0 over 20 us in the second run
Vdda vdda 0 pwl(0 {vdd*(1-vramp)} 20u {vdd})
* enable: low for 60 us, high, off for 2 us at 100 us, high again
* in the ramped run the enable is high from the start and follows vdda
Ven en_source 0 pwl(0 0 20u {vramp*vdd} 60u {vramp*vdd} 60.01u {vdd} 100u {vdd} 100.01u 0 102u 0 102.01u {vdd})
Ven_n en_n_source 0 pwl(0 {(1-vramp)*vdd} 60u {(1-vramp)*vdd} 60.01u 0 100u 0 100.01u {vdd} 102u {vdd} 102.01u 0)
Ren en_source en 1k
Ren_n en_n_source en_n 1k

Xbias en en_n bias_ok ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias
Cbias_ok bias_ok 0 20f

* each line into a diode-connected pmos like the amplifiers' own, through an ammeter
Vm1 vdda a1 0
Vm2 vdda a2 0
Vm3 vdda a3 0
Vm4 vdda a4 0
Vm5 vdda a5 0
Vm6 vdda a6 0
Xload1 ib1 ib1 a1 a1 sg13_hv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xload2 ib2 ib2 a2 a2 sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload3 ib3 ib3 a3 a3 sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload4 ib4 ib4 a4 a4 sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload5 ib5 ib5 a5 a5 sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload6 ib6 ib6 a6 a6 sg13_hv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.save i(Vm1) i(Vm2) i(Vm3) i(Vm4) i(Vm5) i(Vm6) bias_ok en vdda i(Vdda)
.tran 20n 140u

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup_step.txt i(Vm1) i(Vm2) i(Vm3) i(Vm4) i(Vm5) i(Vm6) v(bias_ok) v(en) v(vdda)
meas tran idle_pd avg i(Vdda) from=40u to=60u
let pd_current_na = -idle_pd * 1e9
print pd_current_na
alterparam vramp = 1
reset
run
wrdata startup_ramp.txt i(Vm1) i(Vm2) i(Vm3) i(Vm4) i(Vm5) i(Vm6) v(bias_ok) v(en) v(vdda)
.endc
.end
