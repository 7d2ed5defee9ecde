* whole channel held in the ready state: the level-shifter inputs are driven from
* bench sources through 1 kohm, because a DC or AC analysis gives the sequencer no clock edge
* the bench gives the parameters code and vref_level, the source vcmd_source and the load on in

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vref_source 0 {vref_level}
Rref vref_source vref 10
Rcmd vcmd_source vcmd 1k

Vmonitor_en s_monitor_en 0 {vddd}
Vbias_en s_bias_en 0 {vddd}
Vreset_n s_reset_n 0 {vddd*reset_open}
Vpark_n s_park_n 0 {vddd}
Vout8 s_out8 0 {vddd*(floor(code/256)-2*floor(code/512))}
Vout7 s_out7 0 {vddd*(floor(code/128)-2*floor(code/256))}
Vout6 s_out6 0 {vddd*(floor(code/64)-2*floor(code/128))}
Vout5 s_out5 0 {vddd*(floor(code/32)-2*floor(code/64))}
Vout4 s_out4 0 {vddd*(floor(code/16)-2*floor(code/32))}
Vout3 s_out3 0 {vddd*(floor(code/8)-2*floor(code/16))}
Vout2 s_out2 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vout1 s_out1 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vout0 s_out0 0 {vddd*(code-2*floor(code/2))}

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
Cbias_ok bias_ok 0 20f
Coverload overload 0 20f
Cvdda_ok vdda_ok 0 20f

Xdut in imon vcmd vref monitor_en bias_en reset_n park_n out0 out1 out2 out3 out4 out5 out6 out7 out8 bias_ok overload vdda_ok vdda vddd 0 coepac

* ADC sampling load on imon
Cadc imon 0 10p
