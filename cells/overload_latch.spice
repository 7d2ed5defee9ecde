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
