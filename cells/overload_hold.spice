.subckt overload_hold over_clamp over_range code0 code1 code2 code3 code4 code5 code6 code7 code8 ib en_n good trip code_hold_n vdda vss

* enable
Xenable_p en en_n vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xenable_n en en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* code present
* idle is a nor of the sequencer's own code lines, ahead of the shifters that this block holds, so a trip acts
* only once the sequencer applies a code (at ready). the 1.2 V lines take no rated length. the pull-up draws
* its 0.13 uA only while a code is applied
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
Xset_inv_p set set_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xset_inv_n set set_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stretch
* a pulse stretcher and not a latch, so the block has one dc state and an operating point with a code applied
* cannot settle with the code held. a trip empties the timing capacitor at once, and a 1/8 copy of the 1 uA
* line refills it, so the hold outlasts the trip by about 13 us, three times what the sequencer needs to see it
* through its synchroniser and remove the code
Xdischarge timing set vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcharge timing ib vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* full in power-down, so the channel wakes with no hold
Xcharge_hold timing en vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 1 pF
Xtiming timing vss cap_cmim w=25.8u l=25.8u
* long devices, because the refill crosses this inverter's threshold slowly
Xstretch_p stretched timing vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xstretch_n stretched timing vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xstretch_inv_p stretched_n stretched vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xstretch_inv_n stretched_n stretched vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* code hold, code_hold_n = good and stretched_n
Xhold_p1 hold good vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xhold_p2 hold stretched_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xhold_n1 hold good hold_mid vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xhold_n2 hold_mid stretched_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* nine shifters' hold gates, about 0.2 pF
Xcode_hold_p code_hold_n hold vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xcode_hold_n code_hold_n hold vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* to the sequencer, trip = over_clamp or stretched
* the imon window reaches the sequencer only through the stretch, so only while a code is applied. with code 0
* a 0.4 V command step into 10 pF drives A1 to its rail for tens of us at slow_cold, which is no overload
Xtrip_p1 trip_n over_clamp trip_mid vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xtrip_p2 trip_mid stretched vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xtrip_n1 trip_n over_clamp vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xtrip_n2 trip_n stretched vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xtrip_out_p trip trip_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrip_out_n trip trip_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
Xcw_idle idle vss cparasitic c=5f
Xcw_present present vss cparasitic c=2f
Xcw_set_n set_n vss cparasitic c=2f
Xcw_set set vss cparasitic c=2f
Xcw_stretched stretched vss cparasitic c=2f
Xcw_stretched_n stretched_n vss cparasitic c=2f
Xcw_hold hold vss cparasitic c=2f
Xcw_code_hold_n code_hold_n vss cparasitic c=20f
Xcw_trip_n trip_n vss cparasitic c=2f
Xcw_trip trip vss cparasitic c=5f
.ends
