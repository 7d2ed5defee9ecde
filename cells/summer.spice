.subckt summer sum cmd clamp vref ib en_n started started_n vdda vss

* A3
Xa3 vref sum a3_out ib en_n vdda vss opamp

* clamp switch
* a3 reaches clamp only once its start is over. before that it settles on its own feedback, and its
* start would push clamp against the park switch, which a1 copies onto the electrode (Design notes,
* Electrode kick at bias start). it sits after the feedback tap and carries the overload divider's 0.4 uA,
* so it is wide: at a quarter of this width clamp sat 0.5 mV off vcmd at the top of its range
Xconnect_n a3_out started clamp vss sg13_hv_nmos w=40u l=0.6u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* complement for the upper end of the clamp range
Xconnect_p a3_out started_n clamp vdda sg13_hv_pmos w=80u l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.68u

* feedback resistor
* rsf 50 kohm as two 100 kohm mdac units in parallel
Xfeedback_a a3_out feedback_a vss rhigh w=0.5u l=30.78u
* second half of rsf
Xfeedback_b a3_out feedback_b vss rhigh w=0.5u l=30.78u
* replica of the bit 8 switch, so rsf keeps the ratio to every mdac branch
Xreplica_a feedback_a vdda sum vss sg13_hv_nmos w=8u l=0.6u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* replica for the second half
Xreplica_b feedback_b vdda sum vss sg13_hv_nmos w=8u l=0.6u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* lag capacitor
* 10 pF across rsf, a 0.5 us lag in the summer. above the tia loop's crossover A1 can no longer hold in at clamp
* against the injection capacitor and the electrode, and clamp then leaks into imon; at code 511 that leak took the
* summer's loop to 21.5 degrees at fast_hot. 1 us gave 85 degrees but let clamp run 19 mV further after an
* overload (Design notes, A lag across the summer's feedback)
Xlag a3_out sum cap_cmim w=81.6u l=81.6u

* command resistor
* r_c 100 kohm, one mdac unit
Xcommand cmd command vss rhigh w=0.5u l=30.78u
* replica of the bit 8 switch, so the command gain is exactly one half
Xreplica_c command vdda sum vss sg13_hv_nmos w=8u l=0.6u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* output limiter
* diodes across rsf keep the limiter inside A3's passive feedback, so it cannot destabilize A3.
* their knee is soft (about 80 mV per decade), so the size trades leakage at 0.5 V against the bound.
* about 10 nA at 0.5 V and 1 uA at 0.7 V, body on its source
Xlimit_high sum sum a3_out a3_out sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* mirror image for the negative side
Xlimit_low a3_out a3_out sum sum sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire loads
Xcw_sum sum vss cparasitic c=5f
Xcw_a3_out a3_out vss cparasitic c=5f
Xcw_clamp clamp vss cparasitic c=10f

.ends
