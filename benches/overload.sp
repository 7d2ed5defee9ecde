Coepac overload: code 511 into the test cell, far beyond the damping limit, with the sequencer and the overload detector
.include channel.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=511 vref_level=1.4

Vdda vdda 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 2u {vddd})

* pd released at 5 us; a 50 mV command step once ready, as in the compensation bench
Vpd pd 0 pwl(0 {vddd} 5u {vddd} 5.005u 0)
Vcmd vcmd_source 0 pwl(0 {vref_level} 120u {vref_level} 120.1u {vref_level+0.05})

Raccess in membrane 10meg
Cmembrane membrane vref 100p
Rmembrane membrane vref 10g

.save in vcmd vref ready overload overload_flag xdut.clamp
.tran 0.2u 300u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(in) v(vcmd) v(vref) v(xdut.clamp) v(overload) v(overload_flag) v(ready)
let electrode_mv = (v(in) - v(vcmd)) * 1e3
let clamp_mv = (v(xdut.clamp) - v(vref)) * 1e3
meas tran ready_at when v(ready)=0.6 rise=1
meas tran flag_at when v(overload_flag)=0.6 rise=1
meas tran clamp_peak_mv max clamp_mv from=90u to=300u
meas tran clamp_low_mv min clamp_mv from=90u to=300u
meas tran electrode_end_mv avg electrode_mv from=280u to=300u
meas tran ready_end avg v(ready) from=280u to=300u
meas tran flag_end avg v(overload_flag) from=280u to=300u
.endc
.end
