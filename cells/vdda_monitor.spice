.subckt vdda_monitor vref en en_n good vdda vss

* divider of vdda
* lengths of 13 and 12 units of 200 kohm put tap at vref for vdda at 2.92 V, and with the short piece
* below, switched in while good is high, at 2.87 V. only the ratio of one resistor type enters the trip
Xconnect vdda en_n top vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* upper part over a well on vdda, so its own capacitance helps tap follow a falling vdda
Xdivider_top top tap vdda rhigh w=0.5u l=800.28u
Xdivider_bottom tap foot vss rhigh w=0.5u l=738.72u
* 0.41 unit, 50 mV of hysteresis referred to vdda
Xrh foot vss vss rhigh w=0.5u l=25.24u
Xhyst foot good_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* speed-up capacitor. it makes the divider lead on a fast fall, so a dip from 3.6 V with a 1 us
* edge is seen near 2.95 V instead of 2.87 V, while a 0.1 V step from 3.0 V does not trip it
Xspeed vdda tap cap_cmim w=8u l=8u

* self bias
* about 0.4 uA at 3.3 V through 6.6 Mohm, which falls with vdda but never to zero, so the comparator
* still decides at 2.0 V and below
Xbias_connect vdda en_n bias_top vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbias_resistor bias_top nbias vss rhigh w=0.5u l=2031.48u
Xbias nbias nbias vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xbias_off nbias en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* comparator
* current-mirror ota, decide rises while tap is above vref. every inner node is a diode, so it
* answers in tens of ns at 0.8 uA of tail; with vdda too low for the pair, vref's side keeps the
* current and decide stays low
Xtail tail nbias vss vss sg13_hv_nmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xref ref_load vref tail vss sg13_hv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
Xsense sense_load tap tail vss sg13_hv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
Xref_load ref_load ref_load vdda vdda sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xsense_load sense_load sense_load vdda vdda sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xref_copy fold ref_load vdda vdda sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xfold fold fold vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* four times the branch currents, drawn only while decide moves
Xsink decide fold vss vss sg13_hv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xsource decide sense_load vdda vdda sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Xdecide_off decide en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output logic
* threshold near vdda - 0.9 V, so decide need not fall far
Xlow_p low decide vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xlow_n low decide vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* nor(low, en_n), so good rests low while en is low whatever the comparator holds
Xgate_p1 gate_mid en_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xgate_p2 good_int low gate_mid vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xgate_n1 good_int en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xgate_n2 good_int low vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xbuffer_p good_n good_int vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xbuffer_n good_n good_int vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 200 fF of hold gates in a few ns
Xout_p good good_n vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xout_n good good_n vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads
Xcw_tap tap vss cparasitic c=2f
Xcw_nbias nbias vss cparasitic c=2f
Xcw_tail tail vss cparasitic c=2f
Xcw_decide decide vss cparasitic c=2f
Xcw_good_n good_n vss cparasitic c=2f
Xcw_good good vss cparasitic c=10f
.ends
