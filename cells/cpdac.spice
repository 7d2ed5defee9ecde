.subckt cpdac vinj fb vref p0 p0_n p1 p1_n p2 p2_n p3 p3_n p4 p4_n p5 p5_n p6 p6_n p7 p7_n vdda vss

* feedback resistor
* 100 kohm, one mdac unit, equal to the bit 7 branch
Xtop vinj top vss rhigh w=0.5u l=30.78u
* replica of the bit 7 gate, held on, so the resistor keeps its ratio to every branch
Xreplica_n top vdda fb vss sg13_hv_nmos w=8u l=0.6u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* pmos half of the replica
Xreplica_p top vss fb vdda sg13_hv_pmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* lead capacitor
* 2 pF across the resistor, well above A5's input capacitance, so fb does not lag vinj near A5's
* crossover. above about 0.8 MHz it leaves G near 1 + Cin/2 pF at every code
Xlead vinj fb cap_cmim w=36.5u l=36.5u

* bit 7, 100 kohm
* about 500 ohm on with its pmos, 0.5 % of the branch, the same as the replica
Xgate7_n fb p7 branch7 vss sg13_hv_nmos w=8u l=0.6u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* pmos half, twice the nmos strength
Xgate7_p fb p7_n branch7 vdda sg13_hv_pmos w=16u l=0.5u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* 1 x 100 kohm mdac unit
Xr7_1 branch7 vref vss rhigh w=0.5u l=30.78u

* bit 6, 200 kohm
* about 1 kohm on, the same fraction of the branch as bit 7
Xgate6_n fb p6 branch6 vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pmos half, twice the nmos strength
Xgate6_p fb p6_n branch6 vdda sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 2 x 100 kohm mdac units
Xr6_1 branch6 branch6_1 vss rhigh w=0.5u l=30.78u
Xr6_2 branch6_1 vref vss rhigh w=0.5u l=30.78u

* bit 5, 400 kohm
* about 2 kohm on, the same fraction of the branch as bit 7
Xgate5_n fb p5 branch5 vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pmos half, twice the nmos strength
Xgate5_p fb p5_n branch5 vdda sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 4 x 100 kohm mdac units
Xr5_1 branch5 branch5_1 vss rhigh w=0.5u l=30.78u
Xr5_2 branch5_1 branch5_2 vss rhigh w=0.5u l=30.78u
Xr5_3 branch5_2 branch5_3 vss rhigh w=0.5u l=30.78u
Xr5_4 branch5_3 vref vss rhigh w=0.5u l=30.78u

* bit 4, 800 kohm
* about 4 kohm on, the same fraction of the branch as bit 7
Xgate4_n fb p4 branch4 vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pmos half, twice the nmos strength
Xgate4_p fb p4_n branch4 vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 8 x 100 kohm mdac units
Xr4_1 branch4 branch4_1 vss rhigh w=0.5u l=30.78u
Xr4_2 branch4_1 branch4_2 vss rhigh w=0.5u l=30.78u
Xr4_3 branch4_2 branch4_3 vss rhigh w=0.5u l=30.78u
Xr4_4 branch4_3 branch4_4 vss rhigh w=0.5u l=30.78u
Xr4_5 branch4_4 branch4_5 vss rhigh w=0.5u l=30.78u
Xr4_6 branch4_5 branch4_6 vss rhigh w=0.5u l=30.78u
Xr4_7 branch4_6 branch4_7 vss rhigh w=0.5u l=30.78u
Xr4_8 branch4_7 vref vss rhigh w=0.5u l=30.78u

* bit 3, 1.6 Mohm
* about 8 kohm on, the same fraction of the branch as bit 7
Xgate3_n fb p3 branch3 vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pmos half, twice the nmos strength
Xgate3_p fb p3_n branch3 vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1 x 1.6 Mohm mdac unit
Xr3_1 branch3 vref vss rhigh w=0.5u l=494u

* bit 2, 3.2 Mohm
* about 16 kohm on, the same fraction of the branch as bit 7
Xgate2_n fb p2 branch2 vss sg13_hv_nmos w=0.5u l=1.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pmos half, twice the nmos strength
Xgate2_p fb p2_n branch2 vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 2 x 1.6 Mohm mdac units
Xr2_1 branch2 branch2_1 vss rhigh w=0.5u l=494u
Xr2_2 branch2_1 vref vss rhigh w=0.5u l=494u

* bit 1, 6.4 Mohm
* about 32 kohm on, the same fraction of the branch as bit 7
Xgate1_n fb p1 branch1 vss sg13_hv_nmos w=0.5u l=2.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pmos half, twice the nmos strength
Xgate1_p fb p1_n branch1 vdda sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 4 x 1.6 Mohm mdac units
Xr1_1 branch1 branch1_1 vss rhigh w=0.5u l=494u
Xr1_2 branch1_1 branch1_2 vss rhigh w=0.5u l=494u
Xr1_3 branch1_2 branch1_3 vss rhigh w=0.5u l=494u
Xr1_4 branch1_3 vref vss rhigh w=0.5u l=494u

* bit 0, 12.8 Mohm
* about 64 kohm on, the same fraction of the branch as bit 7
Xgate0_n fb p0 branch0 vss sg13_hv_nmos w=0.5u l=4.8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pmos half, twice the nmos strength
Xgate0_p fb p0_n branch0 vdda sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 8 x 1.6 Mohm mdac units
Xr0_1 branch0 branch0_1 vss rhigh w=0.5u l=494u
Xr0_2 branch0_1 branch0_2 vss rhigh w=0.5u l=494u
Xr0_3 branch0_2 branch0_3 vss rhigh w=0.5u l=494u
Xr0_4 branch0_3 branch0_4 vss rhigh w=0.5u l=494u
Xr0_5 branch0_4 branch0_5 vss rhigh w=0.5u l=494u
Xr0_6 branch0_5 branch0_6 vss rhigh w=0.5u l=494u
Xr0_7 branch0_6 branch0_7 vss rhigh w=0.5u l=494u
Xr0_8 branch0_7 vref vss rhigh w=0.5u l=494u

* wire loads
Xcw_vinj vinj vss cparasitic c=10f
Xcw_fb fb vss cparasitic c=5f
Xcw_vref vref vss cparasitic c=10f

.ends
