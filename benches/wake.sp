Coepac wake: power-down release to within 1 % of the final output, 10 nA in, vcmd at both ends of its range
.include channel.inc
.include ../cells/tia.spice
.include ../cells/diffamp.spice
.include ../cells/summer.spice
.include ../cells/cmdamp.spice
.include ../cells/coepac.spice

.param vdd=3.3 vddd=1.2
.param code=0 vref_level=1.4

* supplies ramped up from zero: the run starts with no operating point (uic), because the
* latches and the high-impedance input make ngspice's own operating point fail at some corners
Vdda vdda 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 2u {vddd})

* two wake-ups: vcmd at the low end of its range, then powered down, moved to the high end and woken again
* each wake-up has 145 us before pd rises again, for wake-ups of at most 54 us and the two 20 us means that
* show the final value settled
Vpd pd 0 pwl(0 {vddd} 5u {vddd} 5.005u 0 150u 0 150.005u {vddd} 210u {vddd} 210.005u 0)
Vcmd vcmd_source 0 pwl(0 {vref_level-0.2} 180u {vref_level-0.2} 180.1u {vref_level+0.2})

* electrode: 10 pF with 10 nA flowing in throughout
Celectrode in 0 10p
Itest 0 in 10n

.save imon vref pd in vcmd
.tran 0.1u 360u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.txt v(imon) v(vref) v(pd)
* how far the electrode leaves its holding potential while the bias starts behind closed park switches
let electrode_mv = abs(v(in) - v(vcmd)) * 1e3
meas tran wake_excursion_low_mv max electrode_mv from=4u to=100u
meas tran wake_excursion_high_mv max electrode_mv from=205u to=310u
let wake_excursion_mv = wake_excursion_low_mv
if wake_excursion_high_mv > wake_excursion_mv
  let wake_excursion_mv = wake_excursion_high_mv
end
print wake_excursion_mv
.endc
.end
