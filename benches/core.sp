Coepac tia core: transimpedance bandwidth of the core alone, 10 pF electrode, output loaded as in the channel

.param vdd=3.3 vddd=1.2

* supplies and controls: amplifier active, reset open
Vdda vdda 0 {vdd}
Ven_n en_n 0 0
Vrst rst 0 0
Vrst_n rst_n 0 {vdd}

* clamp from the summing amplifier through its output resistance
Vclamp clamp_source 0 1.4
Rclamp clamp_source clamp 1k

* 1 uA sunk from the bias diode, with the output resistance of the bias block's mirror
Iib ib 0 1u
Rib ib 0 100meg

* electrode and test current
Celectrode in 0 10p
Itest 0 in dc 0 ac 1

* A2's input leg: 200 kohm of rppd to its virtual ground near 1.4 V
Xleg1 out leg_1 0 rppd w=0.5u l=97u
Xleg2 leg_1 leg_2 0 rppd w=0.5u l=97u
Xleg3 leg_2 leg_3 0 rppd w=0.5u l=97u
Xleg4 leg_3 leg_end 0 rppd w=0.5u l=97u
Vleg leg_end 0 1.4

* park switches, open, to vcmd; output wiring
Vcmd vcmd 0 1.4
Xpark_n out 0 vcmd 0 sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xpark_p out vdda vcmd vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cwire out 0 20f

Xdut in clamp out ib en_n rst rst_n vdda 0 tia

.control
op
let idd_ua = -i(Vdda) * 1e6
print idd_ua
ac dec 40 10 10meg
let z = mag(v(out))
let z_low = z[0]
let transimpedance_mohm = z_low / 1e6
print transimpedance_mohm
meas ac f3db when z=z_low/sqrt(2) fall=1
let f3db_khz = f3db / 1e3
print f3db_khz
let peaking_db = 20 * log10(vecmax(z) / z_low)
print peaking_db
.endc
.end
