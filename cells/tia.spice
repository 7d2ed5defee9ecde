.subckt tia in clamp out vinj ib en_n rst rst_n vdda vss

* amplifier
Xa1 clamp in out ib en_n vdda vss opamp_ln

* feedback
Xrf in out clamp out rf_array
* 0.25 pf, sets the 25 khz pole with the 25 mohm string
Xcf in out cap_cmim w=12.85u l=12.85u

* pipette-capacitance injection
* 8.4 pf, so a5's gain of 1 to 3 still covers 15 pf with the capacitor 10 % low (cap bcs, fast_hot), where
* 7.5 pf left 1.6 pf of a 15 pf pipette uncompensated at full cp_code (Design notes, Injection capacitor at the
* capacitor corners)
* top plate on in, because the bottom plate's larger parasitic then sits on the driven vinj
Xinj in vinj cap_cmim w=74.8u l=74.8u

* reset gate
* 3 um keeps the closed gate near 1.3 kohm, so with a1's 4.5 pf miller capacitor the reset loop
* holds about 60 degrees with the 10 pf electrode behind it
Xsn in rst out vss sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* twice the n width, so its overlap charge cancels that of xsn on a shared edge
Xsp in rst_n out vdda sg13_hv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
.ends
