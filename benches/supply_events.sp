Coepac supply events: a 10 us dip of vdda to 2.0 V while ready, then ripple across the monitor's trip point
.include channel.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=143 vref_level=1.4

* vdda from the start, a dip to 2.0 V at 250 us with 1 us edges, and a 40 kHz triangle between 2.70 and
* 3.05 V from 600 us to 900 us. the test cell rests at the holding potential when the dip comes
Vdda vdda 0 pwl(0 0 2u {vdd} 250u {vdd} 251u 2.0 260u 2.0 261u {vdd}
+ 600u {vdd} 612.5u 2.70 625u 3.05 637.5u 2.70 650u 3.05 662.5u 2.70 675u 3.05 687.5u 2.70 700u 3.05
+ 712.5u 2.70 725u 3.05 737.5u 2.70 750u 3.05 762.5u 2.70 775u 3.05 787.5u 2.70 800u 3.05
+ 812.5u 2.70 825u 3.05 837.5u 2.70 850u 3.05 862.5u 2.70 875u 3.05 887.5u 2.70 900u {vdd})
Vddd vddd 0 pwl(0 0 2u {vddd})

* pd released at 5 us
Vpd pd 0 pwl(0 {vddd} 5u {vddd} 5.005u 0)
Vcmd vcmd_source 0 {vref_level}

* electrode: the test cell of the compensation bench, since the code is applied
Raccess in membrane 10meg
Cmembrane membrane vref 100p
Rmembrane membrane vref 10g

.save in vcmd ready bias_en vdda_ok xdut.clamp vdda
.tran 0.5u 1150u 0 0.2u uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata supply_events.txt v(in) v(vcmd) v(xdut.clamp) v(vdda) v(vdda_ok) v(bias_en) v(ready)
let excursion_mv = abs(v(in) - v(vcmd)) * 1e3
meas tran ready_first when v(ready)=0.6 rise=1
meas tran ready_lost when v(ready)=0.6 fall=1
meas tran ready_again when v(ready)=0.6 rise=2
meas tran ready_after_ripple when v(ready)=0.6 rise=3
meas tran rest_excursion_mv max excursion_mv from=230u to=249u
* the dip itself, apart from the kick of the wake-up that follows it about 140 us later
meas tran dip_excursion_mv max excursion_mv from=249u to=300u
meas tran rewake_excursion_mv max excursion_mv from=300u to=590u
meas tran ripple_excursion_mv max excursion_mv from=600u to=910u
* bias_en stays low from the first trip to the end of the ripple, so the channel does not re-wake under it
meas tran ripple_bias_en_max max v(bias_en) from=630u to=900u
.endc
.end
