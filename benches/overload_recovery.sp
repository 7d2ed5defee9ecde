Coepac overload recovery: code 511 into the test cell, runaway from ready until the detector removes the code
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

* pd released at 5 us, so ready rises near 91 us; vcmd stays at vref
Vpd pd 0 pwl(0 {vddd} 5u {vddd} 5.005u 0)
Vcmd vcmd_source 0 {vref_level}

Raccess in membrane 10meg
Cmembrane membrane vref 100p
Rmembrane membrane vref 10g

.save in vcmd vref ready overload overload_flag xdut.clamp imon xdut.c8 xdut.code_hold_n xdut.xhold.stretched xdut.xhold.set
* the runaway grows from the channel's own offset, with a time constant of about 9 us at fast_hot, and trips
* some 66 us after ready there
.tran 0.2u 220u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata overload_recovery.txt v(in) v(vcmd) v(vref) v(xdut.clamp) v(imon) v(overload) v(overload_flag) v(ready)
let electrode_mv = (v(in) - v(vcmd)) * 1e3
let clamp_away_mv = abs(v(xdut.clamp) - v(vref)) * 1e3
meas tran ready_at when v(ready)=0.6 rise=1
meas tran trip_at when v(overload)=0.6 rise=1 from=88u
meas tran flag_at when v(overload_flag)=0.6 rise=1
meas tran clamp_peak_mv max clamp_away_mv from=88u to=220u
meas tran electrode_end_mv avg electrode_mv from=210u to=220u
meas tran bit8_after_ready find v(xdut.c8) at=93u
meas tran stretch_end avg v(xdut.xhold.stretched) from=210u to=220u
* how long the hold outlasts the trip: from the hold block's set falling (the code removed by the sequencer)
* to the code shifters let go
meas tran set_end when v(xdut.xhold.set)=1.2 fall=last
meas tran released when v(xdut.code_hold_n)=1.2 rise=last
let hold_after_trip_us = (released - set_end) * 1e6
meas tran hold_end avg v(xdut.code_hold_n) from=210u to=220u
meas tran ready_end avg v(ready) from=210u to=220u
meas tran flag_end avg v(overload_flag) from=210u to=220u
let ready_at_us = ready_at * 1e6
let trip_at_us = trip_at * 1e6
let flag_at_us = flag_at * 1e6
print hold_after_trip_us ready_at_us trip_at_us flag_at_us clamp_peak_mv electrode_end_mv ready_end flag_end bit8_after_ready stretch_end hold_end
.endc
.end
