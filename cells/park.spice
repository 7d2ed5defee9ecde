.subckt park tia_out clamp imon vcmd vref park park_n ok started started_n vdda vss

* tia_out to vcmd
* about 7 kohm worst case at ss near 1.9 V, small for low port capacitance
XMN1 tia_out park vcmd vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* wide pmos carries the upper end, and alone holds tia_out while vdda dips to 2 V, where the nmos
* gate drive is gone and the amplifiers lose their bias behind the switch. 5 um: at 10 um the second
* wake-up at slow_cold took 98 to 100.6 us of its 100 us (Design notes, Park width: the dip against the wake-up)
XMP1 tia_out park_n vcmd vdda sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* tia_out to vcmd while the bias starts
* a1's output pmos sources its full current for about a microsecond when the bias lines rise, before its
* first stage lifts the second-stage gate, and a1 settles over a few microseconds more. ten times the width
* of xmn1 and xmp1 holds tia_out, and so the electrode, through that. it opens well before the release,
* while xmn1 and xmp1 still hold tia_out, so its charge leaves through them and not through the tia
Xstrong_n tia_out started_n vcmd vss sg13_hv_nmos w=10u l=0.6u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* same as xstrong_n
Xstrong_p tia_out started vcmd vdda sg13_hv_pmos w=50u l=0.5u ng=10 ad=9.5p as=10.7p pd=54.58u ps=64.08u

* start over
* started rises about 5 us after bias_ok (2.8 mohm and 2.5 pf into an inverter), and falls with park
Xlate ok ok_late vss rhigh w=0.5u l=860u
* 2.5 pf
Xlate_cap ok_late vss cap_cmim w=40.8u l=40.8u
* inverter, rated lengths
Xlate_p ok_late_n ok_late vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xlate_n ok_late_n ok_late vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* started is low while park and ok_late_n are both high, rated lengths
Xnand_pa started park vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel with xnand_pa
Xnand_pb started ok_late_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xnand_na started park nand_mid vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* series with xnand_na
Xnand_nb nand_mid ok_late_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* inverter, rated lengths
Xinvert_p started_n started vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xinvert_n started_n started vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* clamp to vcmd
* same as XMN1
XMN2 clamp park vcmd vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as XMP1
XMP2 clamp park_n vcmd vdda sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* imon to vref
* same as XMN1
XMN3 imon park vref vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2 um, rated length: imon is the output, not the electrode
XMP3 imon park_n vref vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

Xcw_tia_out tia_out vss cparasitic c=2f
Xcw_clamp clamp vss cparasitic c=2f
Xcw_imon imon vss cparasitic c=2f
Xcw_vcmd vcmd vss cparasitic c=2f
Xcw_vref vref vss cparasitic c=2f
Xcw_park park vss cparasitic c=5f
Xcw_park_n park_n vss cparasitic c=5f
Xcw_started started vss cparasitic c=5f
Xcw_started_n started_n vss cparasitic c=5f
.ends
