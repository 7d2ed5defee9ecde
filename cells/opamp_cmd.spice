.subckt opamp_cmd inp inn out ib en_n vdda vss

* bias
* 1 uA reference diode, unit of every pmos mirror
Xbias ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 6 uA tail, six units
Xtail tail ib vdda vdda sg13_hv_pmos w=12u l=4u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u

* input pair
* the pair of opamp, near weak inversion at 3 uA a side
Xinn mirror inn tail tail sg13_hv_pmos w=320u l=4u ng=8 ad=60.8p as=72.8p pd=323u ps=403.6u
* matched to the other half
Xinp stage1 inp tail tail sg13_hv_pmos w=320u l=4u ng=8 ad=60.8p as=72.8p pd=323u ps=403.6u

* mirror
* long channel keeps its gm low, so its flicker noise stays small at the input
Xmirror mirror mirror vss vss sg13_hv_nmos w=8u l=24u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* matched to the diode
Xload stage1 mirror vss vss sg13_hv_nmos w=8u l=24u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* output stage
* 12 uA at the mirror's gate voltage, so the systematic offset stays near zero
Xdrive out stage1 vss vss sg13_hv_nmos w=5.6u l=4u ng=1 ad=1.9p as=1.9p pd=11.88u ps=11.88u
* 12 uA load, twelve units. A4 sources up to 10.2 uA at fast_hot with vcmd at vref - 0.2 V, because
* the summer's rhigh command resistor is about 30 % low there
Xsource out ib vdda vdda sg13_hv_pmos w=24u l=4u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u

* miller compensation
* about 1.5/gm of the output stage at 12 uA
Xzero stage1 miller vss rppd w=1u l=74u
* 10 pF
Xmiller miller out cap_cmim w=81.6u l=81.6u

* power-down hold
* holds the second-stage gate at vss while the bias is off, as in opamp. long, so the gate falls over
* about a microsecond and the miller capacitor's charge does not kick the output
Xhold stage1 en_n vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
Xcw_tail tail vss cparasitic c=5f
Xcw_mirror mirror vss cparasitic c=2f
Xcw_stage1 stage1 vss cparasitic c=3f
Xcw_out out vss cparasitic c=5f

.ends
