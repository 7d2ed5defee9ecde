Coepac vdda late and dipped: the sequencer's wait on bias_ok, with vdda ramped 200 us after vddd and dipped to 2.0 V while ready
.include channel.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=143 vref_level=1.4

* vddd from the start, vdda ramped from 200 us to 220 us, dipped to 2.0 V from 450 us to 460 us
Vdda vdda 0 pwl(0 0 200u 0 220u {vdd} 450u {vdd} 451u 2.0 460u 2.0 461u {vdd})
Vddd vddd 0 pwl(0 0 2u {vddd})

* pd released at 5 us, long before vdda arrives
Vpd pd 0 pwl(0 {vddd} 5u {vddd} 5.005u 0)
Vcmd vcmd_source 0 {vref_level}

* electrode: the test cell of the compensation bench, since the code is applied
Raccess in membrane 10meg
Cmembrane membrane vref 100p
Rmembrane membrane vref 10g

.save in vcmd ready bias_ok xdut.clamp
.tran 0.5u 750u 0 0.2u uic

.control
run
let excursion_mv = abs(v(in) - v(vcmd)) * 1e3
meas tran ready_first when v(ready)=0.6 rise=1
meas tran ready_lost when v(ready)=0.6 fall=1
meas tran ready_again when v(ready)=0.6 rise=2
meas tran ramp_excursion_mv max excursion_mv from=0 to=440u
meas tran dip_excursion_mv max excursion_mv from=440u to=750u
.endc
.end
