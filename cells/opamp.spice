.subckt opamp inp inn out ib en_n vdda vss

* bias
* 1 uA reference diode, unit of every pmos mirror
Xbias ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 8 uA tail, eight units
Xtail tail ib vdda vdda sg13_hv_pmos w=16u l=4u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* input pair
* wide pair near weak inversion for gm and a 1 kHz flicker corner, bodies on the common source
Xinn mirror inn tail tail sg13_hv_pmos w=320u l=4u ng=8 ad=60.8p as=72.8p pd=323u ps=403.6u
* matched to the other half
Xinp stage1 inp tail tail sg13_hv_pmos w=320u l=4u ng=8 ad=60.8p as=72.8p pd=323u ps=403.6u

* mirror
* long channel keeps its gm low, so its flicker noise stays small at the input
Xmirror mirror mirror vss vss sg13_hv_nmos w=8u l=24u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* matched to the diode
Xload stage1 mirror vss vss sg13_hv_nmos w=8u l=24u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* output stage
* 20 uA at the mirror's gate voltage, so the systematic offset stays near zero
Xdrive out stage1 vss vss sg13_hv_nmos w=7u l=4u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
* 20 uA load, twenty units, sources the 14 uA that A4 drives at full command
Xsource out ib vdda vdda sg13_hv_pmos w=40u l=4u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u

* miller compensation
* about 1.5/gm of the output stage, moves the zero into the left half plane
Xzero stage1 miller vss rppd w=1u l=57u
* 10 pF sets about 1.2 MHz of gain-bandwidth with 5 pF on the output
Xmiller miller out cap_cmim w=81.6u l=81.6u

* power-down hold
* holds the second-stage gate at vss while the bias is off; left floating it keeps the charge of the
* last active state, and the output device then fights the park switches and loads vcmd. long, so the
* gate falls over about a microsecond, because a fast fall couples the miller capacitor's charge onto
* the output and kicks the parked electrode at a supply fault
Xhold stage1 en_n vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
Xcw_tail tail vss cparasitic c=5f
Xcw_mirror mirror vss cparasitic c=2f
Xcw_stage1 stage1 vss cparasitic c=3f
Xcw_out out vss cparasitic c=5f

.ends
