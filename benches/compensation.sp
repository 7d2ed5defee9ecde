Coepac compensation: 50 mV command step into the test cell from the settled ready state, code held by bench sources
.include ready.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=143 vref_level=1.4 reset_open=1 tstep=200u tstop=1200u

* the command steps by 50 mV at tstep, through the 1 kohm of ready.inc
Vcmd vcmd_source 0 pwl(0 {vref_level} {tstep} {vref_level} {tstep+100n} {vref_level+0.05})

* test cell from the electrode to the bath: 10 Mohm access, 100 pF parallel 10 Gohm membrane
Raccess in membrane 10meg
Cmembrane membrane vref 100p
Rmembrane membrane vref 10g

* the command puts a nodeset on every net, and KLU cannot place one on a net between two resistors
.option sparse

.save imon in membrane vcmd vref xdut.clamp i(Vdda) i(Vddd)
.tran 1u {tstop}

.control
* Newton fails on the whole channel, so the operating point is a 2 ms transient from the start values
* with no supply ramp. It must outlast the compensated membrane's settling, which 400 us did not; 2 ms gave
* the membrane time constant of 3 ms to within 0.06 us at the three corners
optran 0 0 0 1u 2m 0
run
set wr_singlescale
set wr_vecnames
wrdata compensation.txt v(imon) v(in) v(membrane) v(vcmd) v(vref) v(xdut.clamp) i(Vdda) i(Vddd)
.endc
.end
