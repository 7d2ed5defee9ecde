Coepac compensation: one run of the compensation bench (the command coepac.compensation runs it twice)
.include channel.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=0 vref_level=1.4 itest=5n tstep=1 tstop=220u

* supplies ramped up from zero: the run starts with no operating point (uic), because the
* latches and the high-impedance input make ngspice's own operating point fail at some corners
Vdda vdda 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 2u {vddd})

* pd released at 5 us
Vpd pd 0 pwl(0 {vddd} 5u {vddd} 5.005u 0)

* the command steps by 50 mV at tstep
Vcmd vcmd_source 0 pwl(0 {vref_level} {tstep} {vref_level} {tstep+100n} {vref_level+0.05})

* test cell from the electrode to the bath: 10 Mohm access, 100 pF parallel 10 Gohm membrane
Raccess in membrane 10meg
Cmembrane membrane vref 100p
Rmembrane membrane vref 10g

* test current for the transimpedance: +itest from 120 us, -itest from 170 us
Itest 0 in pwl(0 0 120u 0 120.1u {itest} 170u {itest} 170.1u {-itest})

.save imon membrane vcmd ready xdut.clamp
.tran 0.5u {tstop} uic

.control
set wr_singlescale
set wr_vecnames
run
meas tran ready_at when v(ready)=0.6 rise=1
wrdata compensation.txt v(imon) v(membrane) v(vcmd) v(xdut.clamp)
.endc
.end
