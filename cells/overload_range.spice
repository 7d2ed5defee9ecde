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
