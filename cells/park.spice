.subckt park tia_out clamp imon vinj cp_out vcmd vref park park_n ok started started_n good vdda vss

* tia_out to vcmd
* about 7 kohm worst case at ss near 1.9 V, small for low port capacitance
XMN1 tia_out park vcmd vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* wide pmos carries the upper end, and alone holds tia_out while vdda dips to 2 V, where the nmos
* gate drive is gone and the amplifiers lose their bias behind the switch. 5 um: at 10 um the second
* wake-up at slow_cold took 98 to 100.6 us of its 100 us (Design notes, Park width: the dip against the wake-up)
XMP1 tia_out park_n vcmd vdda sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* tia_out to vcmd while the bias starts
* a1's output pmos sources its full current for about a microsecond when the bias lines rise, before its
* first stage lifts the second-stage gate, and a1 settles over a few microseconds more. the hold is in two
* steps because a1 settles against it through its own drop, so a stiffer hold settles slower and keeps
* a1's current in the vcmd port for longer (Design notes, Electrode kick at the crossings)
* twice the old hold (10 um and 50 um), against which a1 still settles before started at
* slow_hot_low_passives. it opens with started, while xmn1 and xmp1 still hold tia_out, so its charge
* leaves through them
Xstrong_n tia_out started_n vcmd vss sg13_hv_nmos w=20u l=0.6u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* same as xstrong_n
Xstrong_p tia_out started vcmd vdda sg13_hv_pmos w=100u l=0.5u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
* with xstrong six times the old hold, for the first microsecond of a1's start. opens when ok rises
Xextra_n tia_out early_n vcmd vss sg13_hv_nmos w=40u l=0.6u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* with xstrong four times the old hold, for the upper end of the vcmd range
Xextra_p tia_out early vcmd vdda sg13_hv_pmos w=100u l=0.5u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u

* extra hold
* early is low while park is high and ok low, rated lengths
Xok_p ok_n ok vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xok_n ok_n ok vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* rated length
Xearly_pa early_drive park vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel with xearly_pa
Xearly_pb early_drive ok_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xearly_na early_drive park early_mid vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* series with xearly_na
Xearly_nb early_mid ok_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* inverter, rated lengths
Xearly_invert_p early_drive_n early_drive vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xearly_invert_n early_drive_n early_drive vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* about 1 mohm into each gate line, so that xextra opens over a few tenths of a microsecond. opened at once,
* its channel charge kicked the electrode by 28 to 33 mV
Xearly_r early_drive early vss rhigh w=0.5u l=309u
* same as xearly_r
Xearly_n_r early_drive_n early_n vss rhigh w=0.5u l=309u

* start over
* started rises about 5 us after bias_ok (2.8 mohm and 2.5 pf into an inverter). with bias_ok after the bias
* lines, 5 us holds the kick at slow_hot_low_passives, and at 3.9 mohm the ready-state start at fast_hot
* stopped at its first tolerance and crawled through its second (Design notes, Electrode kick at the crossings)
Xlate ok ok_late vss rhigh w=0.5u l=860u
* 2.5 pf
Xlate_cap ok_late vss cap_cmim w=40.8u l=40.8u
* inverter, rated lengths
Xlate_p ok_late_n ok_late vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xlate_n ok_late_n ok_late vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* started is low while park and ok_late_n are both high, rated lengths
Xnand_pa started park vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel with xnand_pa
Xnand_pb started ok_late_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xnand_na started park nand_mid vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* series with xnand_na
Xnand_nb nand_mid ok_late_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* inverter, rated lengths
Xinvert_p started_n started vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xinvert_n started_n started vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* clamp to vcmd
* same as XMN1
XMN2 clamp park vcmd vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as XMP1
XMP2 clamp park_n vcmd vdda sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* clamp to vcmd while the bias starts
* ten times xmn2 and xmp2. a1's input pair couples the rise of its tail into clamp, and with clamp held
* a1 settles faster and its start leaves the vcmd port sooner. opens with started, when a3 takes clamp
Xclamp_strong_n clamp started_n vcmd vss sg13_hv_nmos w=10u l=0.6u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
* same as xclamp_strong_n
Xclamp_strong_p clamp started vcmd vdda sg13_hv_pmos w=50u l=0.5u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u

* imon to vref
* same as XMN1
XMN3 imon park vref vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2 um, rated length: imon is the output, not the electrode
XMP3 imon park_n vref vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* vinj to vcmd
* about 400 kohm, so the injection capacitor's lower plate moves slowly enough at a supply fault for in to
* follow through the closed reset switch. a5 drives vinj against it from its start until the park opens,
* and carries at most 2.5 ua into it
Xinj_r vinj inj_park vss rhigh w=0.5u l=123.5u
* rated length, small: the resistor sets the current
XMN4 inj_park park vcmd vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* complement for the upper end of the vcmd range
XMP4 inj_park park_n vcmd vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* a5 to vinj once its start is over
* a5's output stage sources its full current while its first stage comes up, and through the 400 kohm that
* pushed vinj, and through the injection capacitor the electrode, by 41 mV at slow_cold (Design notes, Electrode
* kick from A5's start). a5 settles as a follower on its own feedback, taken before this switch, and reaches vinj
* when started rises. about 1 kohm, so the pole with the injection capacitor lies far above the loops'
Xinj_connect_n cp_out connect vinj vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* complement for the upper end of the vinj range
Xinj_connect_p cp_out connect_n vinj vdda sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* a5 off vinj as soon as the vdda monitor trips or bias_ok falls
* started follows bias_ok down only through xlate's delay, so in a dip a5 stayed on vinj while it lost its bias
* and dragged vinj and so the electrode, and on vdda's return a5 reached vinj again while still unbiased (Design
* notes, Supply dip excursion after the pipette compensation). connect is started, good and ok, rated lengths
Xconnect_pa connect_n started vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel with xconnect_pa
Xconnect_pb connect_n good vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* parallel with xconnect_pa
Xconnect_pc connect_n ok vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xconnect_na connect_n started connect_mid vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* series with xconnect_na
Xconnect_nb connect_mid good connect_low vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* series with xconnect_na
Xconnect_nc connect_low ok vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* inverter, rated lengths
Xconnect_ip connect connect_n vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rated length
Xconnect_in connect connect_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

Xcw_tia_out tia_out vss cparasitic c=2f
Xcw_clamp clamp vss cparasitic c=2f
Xcw_imon imon vss cparasitic c=2f
Xcw_vcmd vcmd vss cparasitic c=2f
Xcw_vinj vinj vss cparasitic c=2f
Xcw_cp_out cp_out vss cparasitic c=2f
Xcw_vref vref vss cparasitic c=2f
Xcw_park park vss cparasitic c=5f
Xcw_park_n park_n vss cparasitic c=5f
Xcw_started started vss cparasitic c=5f
Xcw_started_n started_n vss cparasitic c=5f
Xcw_connect connect vss cparasitic c=5f
Xcw_connect_n connect_n vss cparasitic c=5f
Xcw_early early vss cparasitic c=5f
Xcw_early_n early_n vss cparasitic c=5f
.ends
