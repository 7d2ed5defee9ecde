.subckt coepac in imon vcmd vref monitor_en bias_en reset_n park_n code0 code1 code2 code3 code4 code5 code6 code7 code8 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cp7 filter_fast bias_ok overload vdda_ok vdda vddd vss

* level shifters, all low in power-down
* a supply fault (good low) forces the switch, code and filter shifters to that state without the clock, and
* an overload the code shifters alone. cp_code's shifters are never forced, because zeroing cp_code at once
* would step vinj faster than in can follow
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
Xshift_cp0 cp0 p0 p0_n vdda vddd vdda vss lshift
Xshift_cp1 cp1 p1 p1_n vdda vddd vdda vss lshift
Xshift_cp2 cp2 p2 p2_n vdda vddd vdda vss lshift
Xshift_cp3 cp3 p3 p3_n vdda vddd vdda vss lshift
Xshift_cp4 cp4 p4 p4_n vdda vddd vdda vss lshift
Xshift_cp5 cp5 p5 p5_n vdda vddd vdda vss lshift
Xshift_cp6 cp6 p6 p6_n vdda vddd vdda vss lshift
Xshift_cp7 cp7 p7 p7_n vdda vddd vdda vss lshift
Xshift_fast filter_fast fast fast_n good vddd vdda vss lshift
Xshift_ok ok bias_ok vddd vss dshift
Xshift_over trip overload vddd vss dshift
Xshift_good good vdda_ok vddd vss dshift

* bias, one line per amplifier
Xbias en en_n ok ib_tia ib_diff ib_sum ib_cmd ib_buf ib_over ib_cp vdda vss bias

* signal path
Xtia in clamp tia_out vinj ib_tia en_n rst rst_open vdda vss tia
Xdiffamp clamp tia_out vref imon ib_diff en_n vdda vss diffamp
Xmdac imon sum vref c0 c0_n c1 c1_n c2 c2_n c3 c3_n c4 c4_n c5 c5_n c6 c6_n c7 c7_n c8 c8_n vdda vss mdac
Xsummer sum cmd clamp vref ib_sum en_n started started_n vdda vss summer
Xcmdamp vcmd vref cmd ib_cmd ib_buf en_n park_open fast fast_n vdda vss cmdamp

* pipette-capacitance compensation
Xcpamp clamp cp_feedback cp_out ib_cp en_n vdda vss cpamp
Xcpdac cp_out cp_feedback vref p0 p0_n p1 p1_n p2 p2_n p3 p3_n p4 p4_n p5 p5_n p6 p6_n p7 p7_n vdda vss cpdac

* detectors
Xoverload clamp vref ib_over en_n over_clamp vdda vss overload
Xrange imon vref ib_over en_n over_range vdda vss overload_range
Xhold over_clamp over_range code0 code1 code2 code3 code4 code5 code6 code7 code8 ib_over en_n good trip code_hold_n vdda vss overload_hold
Xmonitor vref mon_en mon_en_n good vdda vss vdda_monitor

* power-down holds
Xpark tia_out clamp imon vinj cp_out vcmd vref park park_open ok started started_n good vdda vss park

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
Xcw_vinj vinj vss cparasitic c=20f
Xcw_cp_out cp_out vss cparasitic c=10f
Xcw_cp_feedback cp_feedback vss cparasitic c=10f
.ends
