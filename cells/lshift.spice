.subckt lshift a y y_n hold_n vddd vdda vss

* input inverter on vddd
* long thin-oxide devices for low leakage
XMI1 an a vddd vddd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* long thin-oxide devices for low leakage
XMI2 an a vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch
* wide input pair, 1.08 V drive at ss must beat the on pmos
XMN1 n1 a hold vss sg13_hv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* same as XMN1
XMN2 n2 an vss vss sg13_hv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* weak cross-coupled pmos
XMP1 n1 n2 vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* weak cross-coupled pmos
XMP2 n2 n1 vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* rest-state pull-up
* with vddd absent both inputs are off and n1 floats, so this small pull-up sets
* the latch to y low. three diodes starve it to a few nA while a is high, and each
* device sits in its own well, because body effect would stall it at ss
XMW1 w1 w1 vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* diode, same as XMW1
XMW2 w2 w2 w1 w1 sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* diode, same as XMW1
XMW3 w3 w3 w2 w2 sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* long, gated by a
XMW4 n1 a w3 w3 sg13_hv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* completes the flip from n1, strong against XMP2 so n2 cannot float high beside it
XMR n2 n1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* couples n1 up with a vdda ramp, so y stays low while the pull-up is still weak
XCN1 vdda n1 cap_cmim w=4u l=4u

* supply-fault hold
* hold_n low forces the rest state without the clock: the series device cuts the input's pull on n1
* and the pmos lifts it. both work with vdda down at 2 V, where the latch's own devices are weak
* wide series device, full vdda on the gate, so the input pair keeps its drive
XMH1 hold hold_n vss vss sg13_hv_nmos w=6u l=0.6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* lifts the 40 fF of n1 in a few ns once XMH1 is off
XMH2 n1 hold_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output inverters
* 200 fF in well under 200 ns, rated lengths
XMY1 y n1 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* rated length
XMY2 y n1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as XMY1
XMY3 y_n n2 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* same as XMY2
XMY4 y_n n2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

Xcw_n1 n1 vss cparasitic c=2f
Xcw_n2 n2 vss cparasitic c=2f
Xcw_an an vss cparasitic c=2f
Xcw_hold hold vss cparasitic c=2f
.ends
