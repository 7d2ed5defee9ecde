.subckt coepac in imon vcmd vref monitor_en bias_en reset_n park_n code0 code1 code2 code3 code4 code5 code6 code7 code8 bias_ok overload vdda_ok vdda vddd vss

* level shifters, all low in power-down
* a supply fault (good low) forces the switch and code shifters to that state without the clock, and an
* overload the code shifters alone
Xshift_monitor monitor_en mon_en mon_en_n vdda vddd vdda vss lshift
Xshift_bias bias_en en en_n good vddd vdda vss lshift
Xshift_reset reset_n rst_open rst good vddd vdda vss lshift
Xshift_park park_n park_open park good vddd vdda vss lshift
Xshift_code0 code0 c0 c0_n code_hold_n vddd vdda vss lshift
Xshift_code1 code1 c1 c1_n code_hold_n vddd vdda vss lshift
Xshift_code2 code2 c2 c2_n code_hold_n vddd vdda vss lshift
Xshift_code3 code3 c3 c3_n code_hold_n vddd vdda vss lshift
Xshift_code4 code4 c4 c4_n code_hold_n vddd vdda vss lshift
Xshift_code5 code5 c5 c5_n code_hold_n vddd vdda vss lshift
Xshift_code6 code6 c6 c6_n code_hold_n vddd vdda vss lshift
Xshift_code7 code7 c7 c7_n code_hold_n vddd vdda vss lshift
Xshift_code8 code8 c8 c8_n code_hold_n vddd vdda vss lshift
Xshift_ok ok bias_ok vddd vss dshift
Xshift_over trip overload vddd vss dshift
Xshift_good good vdda_ok vddd vss dshift

* bias, one line per amplifier
Xbias en en_n ok ib_tia ib_diff ib_sum ib_cmd ib_buf ib_over vdda vss bias

* signal path
Xtia in clamp tia_out ib_tia en_n rst rst_open vdda vss tia
Xdiffamp clamp tia_out vref imon ib_diff en_n vdda vss diffamp
Xmdac imon sum vref c0 c0_n c1 c1_n c2 c2_n c3 c3_n c4 c4_n c5 c5_n c6 c6_n c7 c7_n c8 c8_n vdda vss mdac
Xsummer sum cmd clamp vref ib_sum en_n started started_n vdda vss summer
* the 2 us command filter stays off until pipette-capacitance compensation is in the channel, because without it a
* fast command step into the electrode's capacitance draws more current than Rf can carry
Xcmdamp vcmd vref cmd ib_cmd ib_buf en_n park_open vss vdda vdda vss cmdamp

* detectors
Xoverload clamp vref ib_over en_n over_clamp vdda vss overload
Xrange imon vref ib_over en_n over_range vdda vss overload_range
Xhold over_clamp over_range code0 code1 code2 code3 code4 code5 code6 code7 code8 ib_over en_n good trip code_hold_n vdda vss overload_hold
Xmonitor vref mon_en mon_en_n good vdda vss vdda_monitor

* power-down holds
Xpark tia_out clamp imon vcmd vref park park_open ok started started_n vdda vss park

* wire loads between blocks
* in is kept short because every fF there is read as electrode current by the compensation loop
Xcw_in in vss cparasitic c=5f
Xcw_clamp clamp vss cparasitic c=30f
Xcw_tia_out tia_out vss cparasitic c=20f
Xcw_imon imon vss cparasitic c=30f
Xcw_sum sum vss cparasitic c=20f
Xcw_cmd cmd vss cparasitic c=10f
Xcw_vref vref vss cparasitic c=30f
Xcw_vcmd vcmd vss cparasitic c=20f
.ends
