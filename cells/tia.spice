.subckt tia in clamp out ib en_n rst rst_n vdda vss

* amplifier
Xa1 clamp in out ib en_n vdda vss opamp_ln

* feedback
Xrf in out clamp out rf_array
* 0.25 pf, sets the 25 khz pole with the 25 mohm string
Xcf in out cap_cmim w=12.85u l=12.85u

* reset gate
* 3 um keeps the closed gate near 1.3 kohm, so with a1's 4.5 pf miller capacitor the reset loop
* holds about 60 degrees with the 10 pf electrode behind it
Xsn in rst out vss sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* twice the n width, so its overlap charge cancels that of xsn on a shared edge
Xsp in rst_n out vdda sg13_hv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
.ends
