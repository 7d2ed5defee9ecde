.subckt park tia_out clamp imon vcmd vref park park_n vdda vss

* tia_out to vcmd
* about 7 kohm worst case at ss near 1.9 V, small for low port capacitance
XMN1 tia_out park vcmd vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* wide pmos carries the upper end, and alone holds tia_out while vdda dips to 2 V, where the nmos
* gate drive is gone and the amplifiers lose their bias behind the switch. 5 um: at 10 um the second
* wake-up at slow_cold took 98 to 100.6 us of its 100 us (Design notes, Park width: the dip against the wake-up)
XMP1 tia_out park_n vcmd vdda sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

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
.ends
