.subckt dshift a y vddd vss

* input inverter on vddd
* a reaches 3.6 V above vddd, so the pmos well sits on vddd and both take rated lengths
XMP1 an a vddd vddd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length, full vdda on the gate
XMN1 an a vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output inverter
* wide pmos for 1.08 V drive at ss
XMP2 y an vddd vddd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* minimum useful nmos
XMN2 y an vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

Xcw_an an vss cparasitic c=2f
.ends
