Coepac overload latch: code for 70 % into the test cell with 10 pF more at in, with the sequencer
.include channel.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

* the code for 70 % of 10 Mohm at each corner (143 typical, 108 slow_cold, 211 fast_hot), picked by the corner's
* supply
.param vdd=3.3 vddd=1.2
.param code={vdd < 3.15 ? 108 : vdd > 3.45 ? 211 : 143} vref_level=1.4

Vdda vdda 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 2u {vddd})

* pd released at 5 us; a 50 mV command step once ready, as in the compensation bench
Vpd pd 0 pwl(0 {vddd} 5u {vddd} 5.005u 0)
Vcmd vcmd_source 0 pwl(0 {vref_level} 120u {vref_level} 120.1u {vref_level+0.05})

Raccess in membrane 10meg
Cmembrane membrane vref 100p
Rmembrane membrane vref 10g
Celectrode in 0 10p

.save in vcmd vref vddd ready overload overload_flag xdut.clamp imon vdda xdut.c0 xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.c6 xdut.c7 xdut.c8 xdut.code_hold_n xdut.xhold.stretched code0 code1 code2 code3 code4 code5 code6 code7 code8
.tran 0.2u 300u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(in) v(vcmd) v(vref) v(xdut.clamp) v(imon) v(overload) v(overload_flag) v(ready)
let electrode_mv = (v(in) - v(vcmd)) * 1e3
let clamp_mv = (v(xdut.clamp) - v(vref)) * 1e3
let imon_mv = (v(imon) - v(vref)) * 1e3
let code_sum = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8)) / v(vddd)
meas tran code_applied find code_sum at=50u
meas tran ready_at when v(ready)=0.6 rise=1
meas tran flag_at when v(overload_flag)=0.6 rise=1
meas tran clamp_peak_mv max clamp_mv from=88u to=300u
meas tran clamp_low_mv min clamp_mv from=88u to=300u
meas tran imon_peak_mv max imon_mv from=88u to=300u
meas tran imon_low_mv min imon_mv from=88u to=300u
meas tran electrode_end_mv avg electrode_mv from=280u to=300u
let shifted_sum = (v(xdut.c0) + 2*v(xdut.c1) + 4*v(xdut.c2) + 8*v(xdut.c3) + 16*v(xdut.c4) + 32*v(xdut.c5) + 64*v(xdut.c6) + 128*v(xdut.c7) + 256*v(xdut.c8)) / v(vdda)
meas tran code_shifted find shifted_sum at=93u
meas tran stretch_end avg v(xdut.xhold.stretched) from=280u to=300u
meas tran hold_end avg v(xdut.code_hold_n) from=280u to=300u
meas tran ready_end avg v(ready) from=280u to=300u
meas tran flag_end avg v(overload_flag) from=280u to=300u
let ready_at_us = ready_at * 1e6
let flag_at_us = flag_at * 1e6
print code_applied ready_at_us flag_at_us clamp_peak_mv clamp_low_mv imon_peak_mv imon_low_mv electrode_end_mv ready_end flag_end code_shifted stretch_end hold_end
.endc
.end
