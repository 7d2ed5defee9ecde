.subckt overload clamp vref ib en_n over vdda vss

* bias
* 1 uA diode on the ib line, unit of every pmos source below
Xbias ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* enable
Xenable_p en en_n vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xenable_n en en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* high-side divider of clamp
* lengths of 9 and 30 units of 100 kohm put high_tap at vref for clamp at vref + 0.42 V. both thresholds are
* ratios of one resistor type times vref, so they hold over the corners. in power-down the dividers
* are cut at the top, so clamp and vref carry no load and both taps start from vss at wake-up
Xconnect_high clamp en_n high_top vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xhigh_top high_top high_tap vss rhigh w=0.5u l=277.02u
Xhigh_bottom high_tap high_foot vss rhigh w=0.5u l=923.4u
* one more unit while over is high, so clamp must fall about 16 mV below the trip to release it
Xrh_hyst high_foot vss vss rhigh w=0.5u l=30.78u
Xhyst_high high_foot over_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* low-side divider of vref
* lengths of 9 and 21 units of 400 kohm put low_tap at vref - 0.42 V. 12 Mohm keeps the load on the shared
* vref under 0.2 uA at fast_hot, where rhigh is lowest
Xconnect_low vref en_n low_top vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xlow_top low_top low_tap vss rhigh w=0.5u l=1108.08u
Xlow_bottom low_tap low_foot vss rhigh w=0.5u l=2585.52u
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
