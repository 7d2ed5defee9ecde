.subckt overload clamp vref ib en_n over vdda vss

* bias
* 1 uA diode on the ib line, unit of every pmos source below
Xbias ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* enable
Xenable_p en en_n vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xenable_n en en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* high-side divider of clamp
* lengths of 9 and 28 units of 100 kohm put high_tap at vref for clamp at vref + 0.45 V. both thresholds are
* ratios of one resistor type times vref, so they hold over the corners. in power-down the dividers
* are cut at the top, so clamp and vref carry no load and both taps start from vss at wake-up
Xconnect_high clamp en_n high_top vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xhigh_top high_top high_tap vss rhigh w=0.5u l=277.02u
Xhigh_bottom high_tap high_foot vss rhigh w=0.5u l=861.84u
* one more unit while over is high, so clamp must fall about 16 mV below the trip to release it
Xrh_hyst high_foot vss vss rhigh w=0.5u l=30.78u
Xhyst_high high_foot over_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* low-side divider of vref
* lengths of 9 and 19 units of 400 kohm put low_tap at vref - 0.45 V. 11.2 Mohm keeps the load on the shared
* vref under 0.2 uA at fast_hot, where rhigh is lowest
Xconnect_low vref en_n low_top vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xlow_top low_top low_tap vss rhigh w=0.5u l=1108.08u
Xlow_bottom low_tap low_foot vss rhigh w=0.5u l=2339.28u
* one more unit while over is high, so clamp must rise about 16 mV above the trip to release it
Xvl_hyst low_foot vss vss rhigh w=0.5u l=123.12u
Xhyst_low low_foot over_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* high-side comparator, high_ok falls while high_tap is above vref
* pair bodies on the common source, for clamp up to vref + 0.85 V at vdda 3.0 V. the pair feeds
* the diode from the tap, so stage_high sits at vss while the window holds and at start-up
Xtail_high tail_high ib vdda vdda sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtap_high mirror_high high_tap tail_high tail_high sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xref_high stage_high vref tail_high tail_high sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xmirror_high mirror_high mirror_high vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload_high stage_high mirror_high vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdrive_high high_ok stage_high vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsource_high high_ok ib vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xhold_high high_ok en vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* low-side comparator, low_ok falls while clamp is below low_tap
Xtail_low tail_low ib vdda vdda sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtap_low mirror_low low_tap tail_low tail_low sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xclamp_low stage_low clamp tail_low tail_low sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xmirror_low mirror_low mirror_low vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload_low stage_low mirror_low vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdrive_low low_ok stage_low vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsource_low low_ok ib vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xhold_low low_ok en vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* window, outside = nand(high_ok, low_ok)
Xoutside_p1 outside high_ok vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xoutside_p2 outside low_ok vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xoutside_n1 outside high_ok outside_mid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xoutside_n2 outside_mid low_ok vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gate, over_n = nand(outside, en), so over is low in power-down whatever the comparators hold
Xgate_p1 over_n outside vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xgate_p2 over_n en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xgate_n1 over_n outside gate_mid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xgate_n2 gate_mid en vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output buffer, rated lengths
Xout_p over over_n vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xout_n over over_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
Xcw_high_tap high_tap vss cparasitic c=2f
Xcw_low_tap low_tap vss cparasitic c=2f
Xcw_tail_high tail_high vss cparasitic c=2f
Xcw_tail_low tail_low vss cparasitic c=2f
Xcw_stage_high stage_high vss cparasitic c=2f
Xcw_stage_low stage_low vss cparasitic c=2f
Xcw_high_ok high_ok vss cparasitic c=2f
Xcw_low_ok low_ok vss cparasitic c=2f
Xcw_over_n over_n vss cparasitic c=2f
Xcw_over over vss cparasitic c=5f
.ends

.subckt overload_range imon vref ib en_n over vdda vss

* enable
Xenable_p en en_n vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xenable_n en en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* high-side divider of imon
* 17 and 28 units of 200 kohm put high_tap at vref for imon at vref + 0.85 V, past the 0.66 V of full scale at
* slow_cold and short of A2's rails. cut at the top in power-down, so both taps start from vss
Xconnect_high imon en_n high_top vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xhigh_top high_top high_tap vss rhigh w=0.5u l=1046.52u
Xhigh_bottom high_tap vss vss rhigh w=0.5u l=1723.68u

* low-side divider of vref
* 17 and 11 units of 400 kohm put low_tap at vref - 0.85 V
Xconnect_low vref en_n low_top vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xlow_top low_top low_tap vss rhigh w=0.5u l=2093.04u
Xlow_bottom low_tap vss vss rhigh w=0.5u l=1354.32u

* high-side comparator, high_ok falls while high_tap is above vref
* quarter tails of the clamp window's, because a few hundred ns of delay is of no account here
Xtail_high tail_high ib vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xtap_high mirror_high high_tap tail_high tail_high sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xref_high stage_high vref tail_high tail_high sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xmirror_high mirror_high mirror_high vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload_high stage_high mirror_high vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdrive_high high_ok stage_high vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsource_high high_ok ib vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xhold_high high_ok en vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* low-side comparator, low_ok falls while imon is below low_tap
Xtail_low tail_low ib vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xtap_low mirror_low low_tap tail_low tail_low sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Ximon_low stage_low imon tail_low tail_low sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xmirror_low mirror_low mirror_low vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xload_low stage_low mirror_low vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdrive_low low_ok stage_low vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsource_low low_ok ib vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xhold_low low_ok en vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* window, outside = nand(high_ok, low_ok)
Xoutside_p1 outside high_ok vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xoutside_p2 outside low_ok vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xoutside_n1 outside high_ok outside_mid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xoutside_n2 outside_mid low_ok vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gate, over = and(outside, en)
Xgate_p1 over_n outside vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xgate_p2 over_n en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xgate_n1 over_n outside gate_mid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xgate_n2 gate_mid en vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xout_p over over_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xout_n over over_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
Xcw_high_tap high_tap vss cparasitic c=2f
Xcw_low_tap low_tap vss cparasitic c=2f
Xcw_tail_high tail_high vss cparasitic c=2f
Xcw_tail_low tail_low vss cparasitic c=2f
Xcw_stage_high stage_high vss cparasitic c=2f
Xcw_stage_low stage_low vss cparasitic c=2f
Xcw_high_ok high_ok vss cparasitic c=2f
Xcw_low_ok low_ok vss cparasitic c=2f
Xcw_over_n over_n vss cparasitic c=2f
Xcw_over over vss cparasitic c=5f
.ends

.subckt overload_latch over_clamp over_range code0 code1 code2 code3 code4 code5 code6 code7 code8 ib en_n good trip code_hold_n vdda vss

* enable
Xenable_p en en_n vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xenable_n en en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* code present
* idle is a nor of the sequencer's own code lines, ahead of the shifters that the latch holds, so the latch
* arms only once the sequencer applies a code (at ready) and clears once the sequencer has removed it. the
* 1.2 V lines take no rated length. the pull-up draws its 0.13 uA only while a code is applied
Xidle_source idle ib vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xidle_hold idle en vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbit0 idle code0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbit1 idle code1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbit2 idle code2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbit3 idle code3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbit4 idle code4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbit5 idle code5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbit6 idle code6 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbit7 idle code7 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbit8 idle code8 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpresent_p present idle vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xpresent_n present idle vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* set, set_n = not((over_clamp or over_range) and present)
Xset_p1 set_n over_clamp set_mid vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xset_p2 set_mid over_range vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xset_p3 set_n present vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xset_n1 set_n over_clamp set_foot vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xset_n2 set_n over_range set_foot vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xset_n3 set_foot present vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch, tripped = nand(set_n, tripped_n), tripped_n = nand(present, tripped)
* with no code applied present is low and the latch holds no state, so it powers up and wakes cleared
Xq_p1 tripped set_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xq_p2 tripped tripped_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xq_n1 tripped set_n q_mid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xq_n2 q_mid tripped_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xqn_p1 tripped_n present vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xqn_p2 tripped_n tripped vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xqn_n1 tripped_n present qn_mid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xqn_n2 qn_mid tripped vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* code hold, code_hold_n = good and tripped_n
Xhold_p1 hold good vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xhold_p2 hold tripped_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xhold_n1 hold good hold_mid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xhold_n2 hold_mid tripped_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* nine shifters' hold gates, about 0.2 pF
Xcode_hold_p code_hold_n hold vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xcode_hold_n code_hold_n hold vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* to the sequencer, trip = over_clamp or tripped
* the imon window reaches the sequencer only through the latch, so only while a code is applied. with code 0 a
* 0.4 V command step into 10 pF drives A1 to its rail for tens of us at slow_cold, which is no overload
Xtrip_p1 trip_n over_clamp trip_mid vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xtrip_p2 trip_mid tripped vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xtrip_n1 trip_n over_clamp vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xtrip_n2 trip_n tripped vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xtrip_out_p trip trip_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrip_out_n trip trip_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
Xcw_idle idle vss cparasitic c=5f
Xcw_present present vss cparasitic c=2f
Xcw_set_n set_n vss cparasitic c=2f
Xcw_tripped tripped vss cparasitic c=2f
Xcw_tripped_n tripped_n vss cparasitic c=2f
Xcw_hold hold vss cparasitic c=2f
Xcw_code_hold_n code_hold_n vss cparasitic c=20f
Xcw_trip_n trip_n vss cparasitic c=2f
Xcw_trip trip vss cparasitic c=5f
.ends
