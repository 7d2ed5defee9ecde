Coepac supply events with the pipette compensation: the dip and the ripple with 10 pF at in, cp_code trimmed for it
.include channel.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

* cp_code trimmed for 10 pF at each corner (153 typical, 139 slow_cold, 171 fast_hot), picked by the corner's
* supply. vcmd sits at the top of the command range, where vinj stands furthest from it
.param vdd=3.3 vddd=1.2
.param code=143 vref_level=1.4
.param cp_code={vdd < 3.15 ? 139 : vdd > 3.45 ? 171 : 153}

* vdda as in supply_events
Vdda vdda 0 pwl(0 0 2u {vdd} 250u {vdd} 251u 2.0 260u 2.0 261u {vdd}
+ 600u {vdd} 612.5u 2.70 625u 3.05 637.5u 2.70 650u 3.05 662.5u 2.70 675u 3.05 687.5u 2.70 700u 3.05
+ 712.5u 2.70 725u 3.05 737.5u 2.70 750u 3.05 762.5u 2.70 775u 3.05 787.5u 2.70 800u 3.05
+ 812.5u 2.70 825u 3.05 837.5u 2.70 850u 3.05 862.5u 2.70 875u 3.05 887.5u 2.70 900u {vdd})
Vddd vddd 0 pwl(0 0 2u {vddd})

* pd released at 5 us
Vpd pd 0 pwl(0 {vddd} 5u {vddd} 5.005u 0)
Vcmd vcmd_source 0 {vref_level+0.2}

* electrode: the test cell of the compensation bench with the pipette beside it. The membrane starts at vcmd, as
* in a cell held there for some time, because from vref it still drew about 20 nA at ready and the overload hold
* took the channel out of ready at 106 us, long before the dip
Raccess in membrane 10meg
Cmembrane membrane vref 100p ic=0.2
Rmembrane membrane vref 10g
Cpipette in 0 10p

.save in vcmd vddd ready bias_en vdda_ok overload_flag xdut.clamp xdut.vinj vdda
.save xdut.p0 xdut.p1 xdut.p2 xdut.p3 xdut.p4 xdut.p5 xdut.p6 xdut.p7
.tran 0.5u 1150u 0 0.2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata supply_events_pipette.txt v(in) v(vcmd) v(xdut.clamp) v(xdut.vinj) v(vdda) v(vdda_ok) v(bias_en) v(ready) v(overload_flag)
let excursion_mv = abs(v(in) - v(vcmd)) * 1e3
let vinj_mv = (v(xdut.vinj) - v(vcmd)) * 1e3
let vinj_excursion_mv = abs(vinj_mv)
let cp_shifted = (v(xdut.p0) + 2*v(xdut.p1) + 4*v(xdut.p2) + 8*v(xdut.p3) + 16*v(xdut.p4) + 32*v(xdut.p5) + 64*v(xdut.p6) + 128*v(xdut.p7)) / v(vdda)
meas tran ready_first when v(ready)=0.6 rise=1
meas tran ready_lost when v(ready)=0.6 fall=1
meas tran ready_again when v(ready)=0.6 rise=2
meas tran ready_after_ripple when v(ready)=0.6 rise=3
meas tran rest_excursion_mv max excursion_mv from=230u to=249u
meas tran dip_excursion_mv max excursion_mv from=249u to=300u
meas tran rewake_excursion_mv max excursion_mv from=300u to=590u
meas tran ripple_excursion_mv max excursion_mv from=600u to=910u
meas tran ripple_bias_en_max max v(bias_en) from=630u to=900u

* cp_code at the shifters' outputs: ready, in the dip, and after the wake-up that follows it
meas tran cp_ready find cp_shifted at=245u
meas tran cp_dip find cp_shifted at=258u
meas tran cp_rewake find cp_shifted at=580u
meas tran vinj_rest_mv avg vinj_mv from=230u to=249u
meas tran dip_vinj_mv max vinj_excursion_mv from=249u to=300u
meas tran flag_end avg v(overload_flag) from=1100u to=1150u
.endc
.end
