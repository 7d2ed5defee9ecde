.subckt mdac imon sum vret c0 c0_n c1 c1_n c2 c2_n c3 c3_n c4 c4_n c5 c5_n c6 c6_n c7 c7_n c8 c8_n vdda vss

* bit 8, 100 kohm
* 1 x 100 kohm unit, the unit of rsf and r_c in the summer
Xr8_1 imon branch8 vss rhigh w=0.5u l=30.78u
* about 500 ohm on at vref, matched by the replicas in series with rsf and r_c
Xsum8 branch8 c8 sum vss sg13_hv_nmos w=8u l=0.6u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* same as the sum side, so imon sees the same load at every code
Xret8 branch8 c8_n vret vss sg13_hv_nmos w=8u l=0.6u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* bit 7, 200 kohm
* 2 x 100 kohm units, the unit of rsf and r_c in the summer
Xr7_1 imon branch7_1 vss rhigh w=0.5u l=30.78u
Xr7_2 branch7_1 branch7 vss rhigh w=0.5u l=30.78u
* on resistance about 1 kohm, the same fraction of the branch as bit 8
Xsum7 branch7 c7 sum vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* same as the sum side, so imon sees the same load at every code
Xret7 branch7 c7_n vret vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bit 6, 400 kohm
* 4 x 100 kohm units, the unit of rsf and r_c in the summer
Xr6_1 imon branch6_1 vss rhigh w=0.5u l=30.78u
Xr6_2 branch6_1 branch6_2 vss rhigh w=0.5u l=30.78u
Xr6_3 branch6_2 branch6_3 vss rhigh w=0.5u l=30.78u
Xr6_4 branch6_3 branch6 vss rhigh w=0.5u l=30.78u
* on resistance about 2 kohm, the same fraction of the branch as bit 8
Xsum6 branch6 c6 sum vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* same as the sum side, so imon sees the same load at every code
Xret6 branch6 c6_n vret vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 5, 800 kohm
* 8 x 100 kohm units, the unit of rsf and r_c in the summer
Xr5_1 imon branch5_1 vss rhigh w=0.5u l=30.78u
Xr5_2 branch5_1 branch5_2 vss rhigh w=0.5u l=30.78u
Xr5_3 branch5_2 branch5_3 vss rhigh w=0.5u l=30.78u
Xr5_4 branch5_3 branch5_4 vss rhigh w=0.5u l=30.78u
Xr5_5 branch5_4 branch5_5 vss rhigh w=0.5u l=30.78u
Xr5_6 branch5_5 branch5_6 vss rhigh w=0.5u l=30.78u
Xr5_7 branch5_6 branch5_7 vss rhigh w=0.5u l=30.78u
Xr5_8 branch5_7 branch5 vss rhigh w=0.5u l=30.78u
* on resistance about 4 kohm, the same fraction of the branch as bit 8
Xsum5 branch5 c5 sum vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the sum side, so imon sees the same load at every code
Xret5 branch5 c5_n vret vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 4, 1.6 Mohm
* 1 x 1.6 Mohm unit, each 16 x 100 kohm at typical including the contact resistance
Xr4_1 imon branch4 vss rhigh w=0.5u l=494u
* on resistance about 8 kohm, the same fraction of the branch as bit 8
Xsum4 branch4 c4 sum vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the sum side, so imon sees the same load at every code
Xret4 branch4 c4_n vret vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 3, 3.2 Mohm
* 2 x 1.6 Mohm units, each 16 x 100 kohm at typical including the contact resistance
Xr3_1 imon branch3_1 vss rhigh w=0.5u l=494u
Xr3_2 branch3_1 branch3 vss rhigh w=0.5u l=494u
* on resistance about 16 kohm, the same fraction of the branch as bit 8
Xsum3 branch3 c3 sum vss sg13_hv_nmos w=0.5u l=1.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the sum side, so imon sees the same load at every code
Xret3 branch3 c3_n vret vss sg13_hv_nmos w=0.5u l=1.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 2, 6.4 Mohm
* 4 x 1.6 Mohm units, each 16 x 100 kohm at typical including the contact resistance
Xr2_1 imon branch2_1 vss rhigh w=0.5u l=494u
Xr2_2 branch2_1 branch2_2 vss rhigh w=0.5u l=494u
Xr2_3 branch2_2 branch2_3 vss rhigh w=0.5u l=494u
Xr2_4 branch2_3 branch2 vss rhigh w=0.5u l=494u
* on resistance about 32 kohm, the same fraction of the branch as bit 8
Xsum2 branch2 c2 sum vss sg13_hv_nmos w=0.5u l=2.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the sum side, so imon sees the same load at every code
Xret2 branch2 c2_n vret vss sg13_hv_nmos w=0.5u l=2.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 1, 12.8 Mohm
* 8 x 1.6 Mohm units, each 16 x 100 kohm at typical including the contact resistance
Xr1_1 imon branch1_1 vss rhigh w=0.5u l=494u
Xr1_2 branch1_1 branch1_2 vss rhigh w=0.5u l=494u
Xr1_3 branch1_2 branch1_3 vss rhigh w=0.5u l=494u
Xr1_4 branch1_3 branch1_4 vss rhigh w=0.5u l=494u
Xr1_5 branch1_4 branch1_5 vss rhigh w=0.5u l=494u
Xr1_6 branch1_5 branch1_6 vss rhigh w=0.5u l=494u
Xr1_7 branch1_6 branch1_7 vss rhigh w=0.5u l=494u
Xr1_8 branch1_7 branch1 vss rhigh w=0.5u l=494u
* on resistance about 65 kohm, the same fraction of the branch as bit 8
Xsum1 branch1 c1 sum vss sg13_hv_nmos w=0.5u l=4.8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the sum side, so imon sees the same load at every code
Xret1 branch1 c1_n vret vss sg13_hv_nmos w=0.5u l=4.8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 0, 25.6 Mohm
* 16 x 1.6 Mohm units, each 16 x 100 kohm at typical including the contact resistance
Xr0_1 imon branch0_1 vss rhigh w=0.5u l=494u
Xr0_2 branch0_1 branch0_2 vss rhigh w=0.5u l=494u
Xr0_3 branch0_2 branch0_3 vss rhigh w=0.5u l=494u
Xr0_4 branch0_3 branch0_4 vss rhigh w=0.5u l=494u
Xr0_5 branch0_4 branch0_5 vss rhigh w=0.5u l=494u
Xr0_6 branch0_5 branch0_6 vss rhigh w=0.5u l=494u
Xr0_7 branch0_6 branch0_7 vss rhigh w=0.5u l=494u
Xr0_8 branch0_7 branch0_8 vss rhigh w=0.5u l=494u
Xr0_9 branch0_8 branch0_9 vss rhigh w=0.5u l=494u
Xr0_10 branch0_9 branch0_10 vss rhigh w=0.5u l=494u
Xr0_11 branch0_10 branch0_11 vss rhigh w=0.5u l=494u
Xr0_12 branch0_11 branch0_12 vss rhigh w=0.5u l=494u
Xr0_13 branch0_12 branch0_13 vss rhigh w=0.5u l=494u
Xr0_14 branch0_13 branch0_14 vss rhigh w=0.5u l=494u
Xr0_15 branch0_14 branch0_15 vss rhigh w=0.5u l=494u
Xr0_16 branch0_15 branch0 vss rhigh w=0.5u l=494u
* on resistance about 130 kohm, the same fraction of the branch as bit 8
Xsum0 branch0 c0 sum vss sg13_hv_nmos w=0.5u l=9.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the sum side, so imon sees the same load at every code
Xret0 branch0 c0_n vret vss sg13_hv_nmos w=0.5u l=9.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
Xcw_imon imon vss cparasitic c=10f
Xcw_sum sum vss cparasitic c=10f
Xcw_vret vret vss cparasitic c=10f

.ends
