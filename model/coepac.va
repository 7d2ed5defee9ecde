`include "disciplines.vams"

module coepac(in, imon, vcmd, vref, code, cp_code, filter_fast, pd);
    inout in;
    output imon;
    input vcmd, vref, code, cp_code, filter_fast, pd;
    electrical in, imon, vcmd, vref, code, cp_code, filter_fast, pd;

    // state nodes, each held by 1 S so that its voltage is the state
    electrical filtered, reading, noise, wake;
    electrical delay1, delay2, delay3, delay4, delay5, delay6;

    // electrode held at the clamp, and Rf's current noise beside it
    branch (in) held;
    branch (in) rf;

    // transimpedance and its pole
    parameter real z = 25e6 from (0:inf);
    parameter real tau_z = 4e-6 from (0:inf);
    // mDAC gain against code/512
    parameter real g_dac = 1.0 from (0:inf);
    // command filter, slow and fast
    parameter real tau_cmd = 20e-6 from (0:inf);
    parameter real tau_cmd_fast = 2e-6 from (0:inf);
    // pipette-capacitance injection, Cinj (G - 1) per step of cp_code
    parameter real cp_step = 65.6e-15 from [0:inf);
    // current noise at the input (A/rtHz) and its flicker corner
    parameter real rf_noise = 26e-15 from [0:inf);
    parameter real rf_noise_corner = 0 from [0:inf);
    // voltage noise between clamp and in (V/rtHz) and its flicker corner
    parameter real en_white = 70e-9 from [0:inf);
    parameter real en_flicker = 1e3 from [0:inf);
    // wake-up: sequencer delay after pd falls, then the settling time constant
    parameter real wake_delay = 18.5e-6 from (0:inf);
    parameter real wake_tau = 7e-6 from (0:inf);
    // summer limiter, half range about vref
    parameter real limit = 0.55 from (0:inf);
    parameter real pd_threshold = 0.6;

    real awake, stage, gate, k, swing, bound, clamp, hold, tau_filter, inject;

    analog begin
        // wake-up
        // the delay is a chain of six equal lags, whose step response passes one half after
        // 5.67 lags, and a steep threshold on the last; no event is used, so OSDI can carry it
        awake = 0.5 * (1 - tanh((V(pd) - pd_threshold) / 50m));
        stage = wake_delay / (6 - 1.0 / 3 + 8.0 / (405 * 6));
        I(delay1) <+ V(delay1) - awake + ddt(stage * V(delay1));
        I(delay2) <+ V(delay2) - V(delay1) + ddt(stage * V(delay2));
        I(delay3) <+ V(delay3) - V(delay2) + ddt(stage * V(delay3));
        I(delay4) <+ V(delay4) - V(delay3) + ddt(stage * V(delay4));
        I(delay5) <+ V(delay5) - V(delay4) + ddt(stage * V(delay5));
        I(delay6) <+ V(delay6) - V(delay5) + ddt(stage * V(delay6));
        gate = 0.5 * (1 + tanh((V(delay6) - 0.5) / 20m));
        I(wake) <+ V(wake) - gate + ddt(wake_tau * V(wake));

        // command filter; filter_fast (0 or 1) is held through a run
        tau_filter = tau_cmd + (tau_cmd_fast - tau_cmd) * V(filter_fast);
        I(filtered) <+ V(filtered) - V(vcmd) + ddt(tau_filter * V(filtered));

        // summer: command less the mDAC's share of imon - vref, limited about vref
        // the limiter is x / (1 + (x/limit)^32)^(1/32), flat to 1 ppm over the clamp's range of +-0.34 V
        k = g_dac * V(code) / 512;
        swing = V(filtered) - V(vref) - k * V(wake) * V(reading);
        bound = swing * swing / (limit * limit);
        bound = bound * bound;
        bound = bound * bound;
        bound = bound * bound;
        bound = bound * bound;
        clamp = V(vref) + swing * exp(-ln(1 + bound) / 32);

        // electrode: clamp plus A1's voltage noise, at vcmd in power-down
        hold = V(vcmd) + V(wake) * (clamp + V(noise) - V(vcmd));
        V(held) <+ hold;
        I(rf) <+ white_noise(rf_noise * rf_noise, "rf");
        I(rf) <+ flicker_noise(rf_noise * rf_noise * rf_noise_corner, 1, "rf_flicker");

        // injection: Cinj (G - 1) d(clamp)/dt into in, which the tia then does not carry. the whole charge is
        // under ddt, so that at cp_code 0 it is no state at all, and it is taken from vref, so that the wake-up's
        // ramp of V(wake) carries none with vcmd at vref (the channel passes the first step through the reset switch)
        inject = ddt(cp_step * V(cp_code) * V(wake) * (clamp - V(vref)));

        // tia: the electrode current less the injection, with one pole, scaled to volts
        I(reading) <+ V(reading) - z * (I(held) + inject) + ddt(tau_z * V(reading));
        V(imon) <+ V(vref) + V(wake) * V(reading);

        // voltage noise source
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(en_white * en_white, "en");
        I(noise) <+ flicker_noise(en_white * en_white * en_flicker, 1, "en_flicker");
    end
endmodule
