.subckt opamp_ln inp inn out ib en_n vdda vss

* bias
* 1 uA diode, moderate inversion for headroom
Xmb ib ib vdda vdda sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 16 uA tail, 16 fingers of the diode
Xmt tail ib vdda vdda sg13_hv_pmos w=64u l=1u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u

* input pair, bodies on the common source
* large gate area for low flicker, 200 um keeps the gate-drain load on inn under 0.1 pf
Xm1 x inp tail tail sg13_hv_pmos w=200u l=4u ng=10 ad=38p as=44p pd=203.8u ps=244.4u
* matched to xm1, gate on the electrode side
Xm2 d2 inn tail tail sg13_hv_pmos w=200u l=4u ng=10 ad=38p as=44p pd=203.8u ps=244.4u

* mirror load
* the mirror is degenerated because its flicker noise otherwise dominates the input noise
* 8 uA near weak inversion, gate drive plus the drop on xr3 close to that of xm6
Xm3 d2 d2 s3 vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* matched to xm3
Xm4 x d2 s4 vss sg13_hv_nmos w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* 16 kohm, 0.13 V at 8 uA
Xr3 s3 vss vss rppd w=1u l=60u
* matched to xr3
Xr4 s4 vss vss rppd w=1u l=60u

* second stage
* 32 uA, gm near 0.28 ms to hold the reset loop stable
Xm6 out x vss vss sg13_hv_nmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
* 32 uA load, 32 fingers of the diode
Xm7 out ib vdda vdda sg13_hv_pmos w=128u l=1u ng=32 ad=24.32p as=25.52p pd=140.2u ps=148.8u

* miller compensation
* 21 kohm puts the zero near the second pole with 10 pf hung on the output in reset
Xrz x nz vss rppd w=1u l=80u
* 4.5 pf, unity gain near 4 mhz with the pair. the reset loop, with the 10 pf electrode
* behind the closed switch, needs the lower crossover more than the tia loop needs speed
Xcc nz out cap_cmim w=55u l=55u

* power-down hold
* holds the second-stage gate at vss while the bias is off; left floating it keeps the charge of the
* last active state, and the output device then fights the park switches and loads vcmd. long, so the
* gate falls over about a microsecond, because a fast fall couples the miller capacitor's charge onto
* the output and kicks the parked electrode at a supply fault
Xhold x en_n vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends
