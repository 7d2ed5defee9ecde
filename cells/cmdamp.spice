.subckt cmdamp vcmd vref cmd ib ib_buf en_n park_n fast fast_n vdda vss

* command filter
* 200 kohm as two mdac units in series, high so that the capacitor stays at 100 pF
Xfilter_a vcmd filter_a vss rhigh w=0.5u l=30.78u
* second half of the filter resistor
Xfilter_b filter_a filtered vss rhigh w=0.5u l=30.78u
* 10 pF alone in fast mode, 2 us with the resistor
Xfilter filtered vss cap_cmim w=81.6u l=81.6u
* the other 90 pF, joined in slow mode for 20 us
Xreserve reserve vss cap_cmim w=244.9u l=244.9u

* filter_fast
* slow mode joins the reserve to the filter node. what the pair's channel and overlap charges leave
* lands on the 10 pF when it opens
Xjoin_n filtered fast_n reserve vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* complement for the upper end of the vcmd range
Xjoin_p filtered fast reserve vdda sg13_hv_pmos w=1.6u l=0.5u ng=1 ad=0.54p as=0.54p pd=3.88u ps=3.88u
* fast mode charges the reserve from vcmd with the filter node's own time constant, so both sit at vcmd
* at rest and neither mode change steps clamp. about 20 kohm, 22 kohm with the switch
Xcharge vcmd charge vss rhigh w=0.5u l=6.15u
* wide for a low on-resistance, its charge lands on the reserve and the vcmd port only
Xcharge_n charge fast reserve vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* complement for the upper end of the vcmd range
Xcharge_p charge fast_n reserve vdda sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* filter hold
* holds the capacitor at vcmd until the park switches open, because the buffer's
* pair kicks it through its gate capacitance when the bias starts. the reserve is held with it, through
* the join switch in slow mode (forced in power-down) or its own charge path in fast mode
Xhold_n vcmd hold filtered vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* complement for the upper end of the vcmd range
Xhold_p vcmd hold_n filtered vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hold release
* the hold engages with park but lets go about 4 us after it. while parked, the amplifiers push their
* currents through the park switches into the vcmd port and move it, so the capacitor must follow the
* unloaded port for a while before it is let go (Design notes, Wake-up tail from the command filter)
* about 2 mohm and 2 pf
Xdelay park_n open_delayed vss rhigh w=0.5u l=600u
* 2 pf
Xdelay_cap open_delayed vss cap_cmim w=36.5u l=36.5u
* hold is high until park_n and its delayed copy are both high, rated lengths
Xnand_pa hold park_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel with xnand_pa
Xnand_pb hold open_delayed vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xnand_na hold park_n nand_mid vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* series with xnand_na
Xnand_nb nand_mid open_delayed vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* inverter for the pmos hold, rated lengths
Xinvert_p hold_n hold vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xinvert_n hold_n hold vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* buffer
Xbuffer filtered buffered buffered ib_buf en_n vdda vss opamp_cmd

* A4, gain -2 about vref
Xa4 vref negative cmd ib en_n vdda vss opamp_cmd
* 50 kohm input, the unit of the gain network. high, so that A4 carries at most 8 uA at typical
Xinput buffered negative vss rppd w=1u l=194.4u
* 100 kohm feedback as two units in series
Xfeedback_a cmd feedback vss rppd w=1u l=194.4u
* second feedback unit
Xfeedback_b feedback negative vss rppd w=1u l=194.4u

* wire loads
Xcw_filtered filtered vss cparasitic c=5f
Xcw_reserve reserve vss cparasitic c=5f
Xcw_charge charge vss cparasitic c=2f
Xcw_buffered buffered vss cparasitic c=5f
Xcw_negative negative vss cparasitic c=2f
Xcw_cmd cmd vss cparasitic c=10f

.ends
