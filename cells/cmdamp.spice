.subckt cmdamp vcmd vref cmd ib ib_buf en_n park_n vdda vss

* command filter
* 200 kohm as two mdac units in series, high so that the capacitor stays at 100 pF
Xfilter_a vcmd filter_a vss rhigh w=0.5u l=30.78u
* second half of the filter resistor
Xfilter_b filter_a filtered vss rhigh w=0.5u l=30.78u
* 100 pF for a 20 us time constant
Xfilter filtered vss cap_cmim w=258.2u l=258.2u

* filter hold
* holds the capacitor at vcmd until the park switches open, because the buffer's
* pair kicks it through its gate capacitance when the bias starts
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
Xbuffer filtered buffered buffered ib_buf en_n vdda vss opamp

* A4, gain -2 about vref
Xa4 vref negative cmd ib en_n vdda vss opamp
* 20 kohm input, the unit of the gain network
Xinput buffered negative vss rppd w=1u l=77.11u
* 40 kohm feedback as two units in series
Xfeedback_a cmd feedback vss rppd w=1u l=77.11u
* second feedback unit
Xfeedback_b feedback negative vss rppd w=1u l=77.11u

* wire loads
Xcw_filtered filtered vss cparasitic c=5f
Xcw_buffered buffered vss cparasitic c=5f
Xcw_negative negative vss cparasitic c=2f
Xcw_cmd cmd vss cparasitic c=10f

.ends
