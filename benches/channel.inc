* whole channel with the sequencer in d_cosim
* the bench gives the parameters code and vref_level (cp_code and filter_fast default to 0), the supplies Vdda and Vddd, the sources
* Vpd (pd) and Vcmd (vcmd_source), and the load on in

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]
* one threshold, so that a slow edge never passes through an unknown state (Verilog counts 0 to x as a posedge)
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n

* references through their source resistance
Vref vref_source 0 {vref_level}
Rref vref_source vref 10
Rcmd vcmd_source vcmd 1k

* logic inputs: 1 MHz clock, reset released at 1 us. The clock is a sine through the bridge's threshold, rising
* through it at 0.25 us and every microsecond after, because a pulse source's four corners each cycle held the
* simulator to small steps for the whole run (transfer bench to 400 us at typical: 99 s against 164 s of CPU).
* The bridge sees an edge at the first time point past the threshold, so decks keep their largest step at 0.2 us
Vclk clk 0 sin({vddd/2} {vddd/2} 1meg 0.25u)
Vrst rst_n 0 pwl(0 0 1u 0 1.005u {vddd})
Vcode8 code8 0 {vddd*(floor(code/256)-2*floor(code/512))}
Vcode7 code7 0 {vddd*(floor(code/128)-2*floor(code/256))}
Vcode6 code6 0 {vddd*(floor(code/64)-2*floor(code/128))}
Vcode5 code5 0 {vddd*(floor(code/32)-2*floor(code/64))}
Vcode4 code4 0 {vddd*(floor(code/16)-2*floor(code/32))}
Vcode3 code3 0 {vddd*(floor(code/8)-2*floor(code/16))}
Vcode2 code2 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0 0 {vddd*(code-2*floor(code/2))}
.param cp_code=0 filter_fast=0
Vcp7 cp_code7 0 {vddd*(floor(cp_code/128)-2*floor(cp_code/256))}
Vcp6 cp_code6 0 {vddd*(floor(cp_code/64)-2*floor(cp_code/128))}
Vcp5 cp_code5 0 {vddd*(floor(cp_code/32)-2*floor(cp_code/64))}
Vcp4 cp_code4 0 {vddd*(floor(cp_code/16)-2*floor(cp_code/32))}
Vcp3 cp_code3 0 {vddd*(floor(cp_code/8)-2*floor(cp_code/16))}
Vcp2 cp_code2 0 {vddd*(floor(cp_code/4)-2*floor(cp_code/8))}
Vcp1 cp_code1 0 {vddd*(floor(cp_code/2)-2*floor(cp_code/4))}
Vcp0 cp_code0 0 {vddd*(cp_code-2*floor(cp_code/2))}
Vfilter_fast filter_fast_in 0 {vddd*filter_fast}

Abridge_in [clk rst_n pd bias_ok overload vdda_ok code8 code7 code6 code5 code4 code3 code2 code1 code0
+ cp_code7 cp_code6 cp_code5 cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 filter_fast_in]
+ [d_clk d_rst_n d_pd d_ok d_overload d_vdda_ok d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_cp_code7 d_cp_code6 d_cp_code5 d_cp_code4 d_cp_code3 d_cp_code2 d_cp_code1 d_cp_code0 d_filter_fast] to_logic
Asequencer [d_clk d_rst_n d_pd d_ok d_overload d_vdda_ok d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_cp_code7 d_cp_code6 d_cp_code5 d_cp_code4 d_cp_code3 d_cp_code2 d_cp_code1 d_cp_code0 d_filter_fast]
+ [d_monitor_en d_bias_en d_reset_n d_park_n d_out8 d_out7 d_out6 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0
+ d_cp7 d_cp6 d_cp5 d_cp4 d_cp3 d_cp2 d_cp1 d_cp0 d_fast d_ready d_flag] sequencer
Abridge_out [d_monitor_en d_bias_en d_reset_n d_park_n d_out8 d_out7 d_out6 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0
+ d_cp7 d_cp6 d_cp5 d_cp4 d_cp3 d_cp2 d_cp1 d_cp0 d_fast d_ready d_flag]
+ [s_monitor_en s_bias_en s_reset_n s_park_n s_out8 s_out7 s_out6 s_out5 s_out4 s_out3 s_out2 s_out1 s_out0
+ s_cp7 s_cp6 s_cp5 s_cp4 s_cp3 s_cp2 s_cp1 s_cp0 s_fast ready overload_flag] to_analog

* 1 kohm driver impedance into the level shifters
Rmonitor_en s_monitor_en monitor_en 1k
Rbias_en s_bias_en bias_en 1k
Rreset_n s_reset_n reset_n 1k
Rpark_n s_park_n park_n 1k
Rout8 s_out8 out8 1k
Rout7 s_out7 out7 1k
Rout6 s_out6 out6 1k
Rout5 s_out5 out5 1k
Rout4 s_out4 out4 1k
Rout3 s_out3 out3 1k
Rout2 s_out2 out2 1k
Rout1 s_out1 out1 1k
Rout0 s_out0 out0 1k
* cp_code and filter_fast leave the sequencer but reach no channel input yet
Ccp7 s_cp7 0 20f
Ccp6 s_cp6 0 20f
Ccp5 s_cp5 0 20f
Ccp4 s_cp4 0 20f
Ccp3 s_cp3 0 20f
Ccp2 s_cp2 0 20f
Ccp1 s_cp1 0 20f
Ccp0 s_cp0 0 20f
Cfast s_fast 0 20f
Cready ready 0 20f
Cbias_ok bias_ok 0 20f
Coverload overload 0 20f
Cvdda_ok vdda_ok 0 20f
Coverload_flag overload_flag 0 20f

Xdut in imon vcmd vref monitor_en bias_en reset_n park_n out0 out1 out2 out3 out4 out5 out6 out7 out8 bias_ok overload vdda_ok vdda vddd 0 coepac

* ADC sampling load on imon
Cadc imon 0 10p
