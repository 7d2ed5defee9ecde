.subckt bias bias_en bias_en_n bias_ok ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda vss

* beta multiplier core
* the core runs at 2 uA and each output unit copies half of it: at 1 uA the core's current rose 1.7 % with
* vdda ramping at 0.18 V/us, and the start slow and cold at 3.6 V missed 10 us (Design notes, Bias start
* on a rising supply)
* two unit nmos, long for supply rejection
XMN1 nb nb vss vss sg13_hv_nmos w=8u l=8u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* sixteen units against the two-unit diode, the same 8:1
XMN2 pb nb nr vss sg13_hv_nmos w=64u l=8u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u
* long 1:1 pmos mirror, two units each
XMP1 nb pb vdda vdda sg13_hv_pmos w=4u l=8u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* same as XMP1
XMP2 pb pb vdda vdda sg13_hv_pmos w=4u l=8u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* degeneration
* about 78 kohm in four segments, sets 2 uA at typical: twice the diode's width and half the resistance
XR1 nr nr1 vss rppd w=0.5u l=33u
* same as XR1
XR2 nr1 nr2 vss rppd w=0.5u l=33u
* same as XR1
XR3 nr2 nr3 vss rppd w=0.5u l=33u
* same as XR1
XR4 nr3 vss vss rppd w=0.5u l=33u

* output mirrors
* one unit, half of the two-unit XMN1, 1 uA into each amplifier
XMO1 ib1 nbo vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* same as XMO1
XMO2 ib2 nbo vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* same as XMO1
XMO3 ib3 nbo vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* same as XMO1
XMO4 ib4 nbo vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* same as XMO1
XMO5 ib5 nbo vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* overload detector's line, same W/L at a quarter of the gate so the soft start keeps its pace
XMO6 ib6 nbo vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* a5's line, same as XMO1
XMO7 ib7 nbo vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* soft start
* the core overshoots about fourteen times on start-up, which surged every amplifier and moved the
* electrode by up to 1 V behind the closed park switches. about 165 kohm and 1.1 pF ahead of the
* output mirrors let the lines rise without overshoot, within 5 us at every corner. the resistor is
* kept low because a rising vdda couples into nbo through the seven mirrors' gate-drain capacitance:
* at 330 kohm the lines ran 2 % high until a 20 us ramp to 3.6 V ended (Design notes, A seventh bias line)
Xsoft_a nb soft_a vss rhigh w=0.5u l=25u
* same as Xsoft_a
Xsoft_b soft_a nbo vss rhigh w=0.5u l=25u
* 1.1 pF with the output mirrors' own gates
Xsoft_cap nbo vss cap_cmim w=27.5u l=27.5u

* start-up detector
* one unit of the two-unit pmos, half the core current into det
XMPD det pb vdda vdda sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* a sixteenth of the core current, so det rises only when the core runs
XMND det nb vss vss sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 1.5 pF holds the start-up kick on until the core runs
XCD det vss cap_cmim w=31.6u l=31.6u

* start-up leg
* st = bias_en and not det, low threshold on det
* weak series pmos
XMSA stm bias_en_n vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* weak series pmos
XMSB st det stm vdda sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* rated length, full rail on gate
XMSC st bias_en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* rated length, strong against the series pmos
XMSD st det vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pulls pb down while det is low, a kick of about 60 uA for 0.1 us
XMST pb st vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* line copy and supply detector
* the lines' current climbs with vdda and on a rising supply comes within 2 % of its final value only near
* 2.34 V, where det had long passed its threshold (Design notes, bias_ok ahead of the bias lines). sup rises
* once vdda clears two long pmos diodes carrying a copy of a line, 2.43 to 2.48 V at the three corners
* a quarter of an output unit on nbo, so the copy follows the soft start
XMV3 sp2 nbo vss vss sg13_hv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* long diode, about 1.2 V of |vgs| at every corner
XMV1 sp1 sp1 vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as XMV1, in its own well
XMV2 sp2 sp2 sp1 sp1 sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* copies the diodes' current into sup
XMV4 sup sp1 vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* a sixteenth of the core current, so sup rises once the diodes carry about half their share
XMV5 sup nb vss vss sg13_hv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* holds sup high while bias_ok is high, so a supply dip drops bias_ok no sooner than before, rated length
XMV6 sup okn vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias_ok timer
* the same copy charges okt, so okt lags the lines rather than the core, whose current overshoots at the start
XMVT okt sp1 vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.15 pF puts bias_ok 0.4 to 1.2 us after the lines settle, and within 5 us of bias_en
XCT okt vss cap_cmim w=10u l=10u

* bias_ok buffer
* high threshold on okt: strong pmos, weak nmos
XMK1 okn okt vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* weak nmos over two diodes, so okt must also clear about three thresholds
XMK2 okn okt okd0 vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* in series with XMK2, open until sup is high, rated length
XMK8 okd0 sup okd1 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* holds okn up while sup is low, rated length
XMK9 okn sup vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* threshold diode
XMK5 okd1 okd1 okd2 vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* threshold diode
XMK6 okd2 okd2 vss vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* shorts the diodes once bias_ok is high, so okn settles at vss
XMK7 okd1 bias_ok vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output inverter, rated lengths
XMK3 bias_ok okn vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output inverter, rated lengths
XMK4 bias_ok okn vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* power-down pulls
* pb to vdda, rated length
XMQ1 pb bias_en vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* nb to vss, rated length
XMQ2 nb bias_en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* output mirror gates to vss, rated length
XMQ9 nbo bias_en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* det to vss, rated length
XMQ3 det bias_en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* sup to vss, rated length
XMQ12 sup bias_en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* okt to vss, rated length
XMQ13 okt bias_en_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ib1 to vdda, long, so the amplifiers' output sources fade over about a microsecond at a supply fault
XMQ4 ib1 bias_en vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as XMQ4
XMQ5 ib2 bias_en vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as XMQ4
XMQ6 ib3 bias_en vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as XMQ4
XMQ7 ib4 bias_en vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as XMQ4
XMQ8 ib5 bias_en vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as XMQ4
XMQ10 ib6 bias_en vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as XMQ4
XMQ11 ib7 bias_en vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads, larger on the lines that leave the block
Xcw_nb nb vss cparasitic c=2f
Xcw_nbo nbo vss cparasitic c=5f
Xcw_pb pb vss cparasitic c=3f
Xcw_nr nr vss cparasitic c=2f
Xcw_det det vss cparasitic c=2f
Xcw_sup sup vss cparasitic c=2f
Xcw_okt okt vss cparasitic c=2f
Xcw_st st vss cparasitic c=2f
Xcw_ok bias_ok vss cparasitic c=10f
Xcw_ib1 ib1 vss cparasitic c=20f
Xcw_ib2 ib2 vss cparasitic c=20f
Xcw_ib3 ib3 vss cparasitic c=20f
Xcw_ib4 ib4 vss cparasitic c=20f
Xcw_ib5 ib5 vss cparasitic c=20f
Xcw_ib6 ib6 vss cparasitic c=20f
Xcw_ib7 ib7 vss cparasitic c=20f
.ends
