`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime PERIOD = 1us;

    logic clk = 1'b0;
    logic rst_n;
    logic pd = 1'b1;
    logic supply_dip = 1'b0;
    logic vdda_low = 1'b0;
    logic clamp_beyond = 1'b0;
    logic [8:0] code = 9'd143;
    logic bias_ok, vdda_ok, overload, settled;
    logic monitor_en, bias_en, reset_n, park_n, ready, overload_flag;
    logic [8:0] code_out;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    sequencer dut (
        .clk, .rst_n, .pd, .bias_ok, .overload, .vdda_ok, .code,
        .monitor_en, .bias_en, .reset_n, .park_n, .code_out, .ready, .overload_flag
    );

    channel_model channel (
        .monitor_en, .bias_en, .reset_n, .park_n, .code_out, .supply_dip, .vdda_low, .clamp_beyond,
        .bias_ok, .vdda_ok, .overload, .settled
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // ordering checks on every clock edge
    int open_cycles = 0;
    int zero_code_cycles = 0;
    int closed_cycles = 0;
    int ok_low_cycles = 0;
    int good_cycles = 0;
    int wake_starts = 0;
    logic reset_n_last = 1'b0;
    logic bias_en_last = 1'b0;
    logic [8:0] code_out_last = '0;

    always @(posedge clk) begin
        #1;
        checks++;
        if ((^{monitor_en, bias_en, reset_n, park_n, code_out, ready, overload_flag}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns", $time);
        end
        // bias_ok reaches the logic through two synchroniser stages
        if (code_out != 0 && !(open_cycles >= 64 && bias_en && ok_low_cycles < 3))
            fail($sformatf("compensation applied before the headstage settled (open %0d, bias_en %b, bias_ok %b)", open_cycles, bias_en, bias_ok));
        // rst_n forces every output low at once, and a supply fault has the analog path close park and
        // reset and remove the code without the clock, so the order is checked only out of both
        if (rst_n && good_cycles > 2 && reset_n_last && !reset_n && zero_code_cycles < 8)
            fail("reset closed less than 8 cycles after the code went to 0");
        if (rst_n && good_cycles > 2 && bias_en_last && !bias_en && (closed_cycles < 2 || code_out != 0))
            fail("bias_en fell before the switches closed and the code was 0");
        if (monitor_en !== 1'b1 && bias_en)
            fail("bias on without the supply monitor");
        if (reset_n != park_n)
            fail("reset and park switches out of step");
        if ((reset_n || code_out != 0) && !bias_en)
            fail("switches open or code applied without bias");
        if (ready && code_out != code_out_last && code_out != code)
            fail("code applied other than the registered code");
        if (ready != (code_out == code && open_cycles >= 64 && bias_en) && ready)
            fail("ready high with the code not applied");
        open_cycles = reset_n && park_n ? open_cycles + 1 : 0;
        zero_code_cycles = code_out == 0 ? zero_code_cycles + 1 : 0;
        closed_cycles = !reset_n && !park_n ? closed_cycles + 1 : 0;
        ok_low_cycles = bias_ok ? 0 : ok_low_cycles + 1;
        good_cycles = vdda_ok ? good_cycles + 1 : 0;
        if (bias_en && !bias_en_last)
            wake_starts++;
        reset_n_last = reset_n;
        bias_en_last = bias_en;
        code_out_last = code_out;
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic expect_state(input string what, input logic want_ready, input logic want_bias);
        if (ready !== want_ready || bias_en !== want_bias)
            fail($sformatf("%s: ready %b bias_en %b, expected %b %b", what, ready, bias_en, want_ready, want_bias));
    endtask

    // wake-up; returns the cycles from pd falling to ready
    task automatic wake(output int taken);
        pd = 1'b0;
        taken = 0;
        while (!ready && taken < 400) begin
            @(posedge clk);
            taken++;
        end
    endtask

    int taken;

    initial begin
        // reset test: every output known while rst_n is low, whatever the inputs
        pd = 1'bx;
        code = 'x;
        #1;
        rst_n = 1'b0;
        #2;
        if ((^{monitor_en, bias_en, reset_n, park_n, code_out, ready, overload_flag}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN during reset");
        end
        if ({monitor_en, bias_en, reset_n, park_n, code_out, ready, overload_flag} != 0)
            fail("outputs not in the power-down state during reset");
        pd = 1'b1;
        code = 9'd143;
        cycles(3);
        rst_n = 1'b1;
        cycles(10);
        expect_state("after reset", 1'b0, 1'b0);

        // normal wake-up
        wake(taken);
        $display("wake-up took %0d cycles", taken);
        if (taken < 2 + 16 + 64 || taken > 2 + 16 + 64 + 8)
            fail($sformatf("wake-up took %0d cycles", taken));
        if (!settled)
            fail("ready before the headstage settled");
        if (code_out != 9'd143)
            fail("code not applied at ready");

        // code change while ready: one edge
        code = 9'd200;
        @(posedge clk);
        #2;
        if (code_out != 9'd200)
            fail("code change not applied on the next edge");
        code = 9'd55;
        cycles(3);
        if (code_out != 9'd55)
            fail("second code change not applied");

        // normal power-down
        pd = 1'b1;
        cycles(3);
        if (ready || code_out != 0)
            fail("code not removed within 3 cycles of pd");
        cycles(20);
        expect_state("after power-down", 1'b0, 1'b0);
        if (reset_n || park_n)
            fail("switches open after power-down");

        // pd toggled while the bias starts
        wake(taken);
        pd = 1'b1;
        cycles(1);
        pd = 1'b0;
        cycles(2);
        pd = 1'b1;
        cycles(30);
        expect_state("pd toggled during wake-up", 1'b0, 1'b0);

        // pd toggled while the headstage settles
        pd = 1'b0;
        cycles(40);
        if (!reset_n)
            fail("switches not open 40 cycles after pd fell");
        pd = 1'b1;
        cycles(2);
        pd = 1'b0;
        wake(taken);
        if (!ready)
            fail("no ready after pd toggled during settling");
        if (code_out != 9'd55)
            fail("code not applied after pd toggled during settling");

        // bias_ok lost while ready, then recovered
        supply_dip = 1'b1;
        cycles(4);
        if (ready || code_out != 0)
            fail("ready or code held after bias_ok fell");
        cycles(20);
        if (reset_n || park_n)
            fail("switches open after bias_ok fell");
        supply_dip = 1'b0;
        wake(taken);
        if (!ready)
            fail("no recovery after bias_ok returned");

        // overload while ready: code removed, ready dropped, the channel stays awake, flag kept until pd
        clamp_beyond = 1'b1;
        cycles(4);
        if (ready || code_out != 0)
            fail("ready or code held after an overload");
        if (!overload_flag)
            fail("no overload flag after an overload");
        if (!bias_en || !reset_n || !park_n)
            fail("channel not left awake with the switches open after an overload");
        clamp_beyond = 1'b0;
        cycles(100);
        if (ready || code_out != 0 || !overload_flag)
            fail("code reapplied, ready raised or flag cleared without pd after an overload");
        pd = 1'b1;
        cycles(3);
        if (overload_flag)
            fail("overload flag kept after pd rose");
        cycles(20);
        expect_state("power-down after an overload", 1'b0, 1'b0);
        wake(taken);
        if (!ready || code_out != 9'd55)
            fail("no wake-up with the code after an overload and power-down");

        // overload during the drop: flagged, and kept through the power-down until pd next rises
        pd = 1'b1;
        cycles(3);
        clamp_beyond = 1'b1;
        cycles(3);
        clamp_beyond = 1'b0;
        cycles(2);
        if (!overload_flag)
            fail("no overload flag from an overload during the drop");
        cycles(20);
        expect_state("power-down with an overload during the drop", 1'b0, 1'b0);
        if (!overload_flag)
            fail("overload flag lost in power-down");
        wake(taken);
        if (!ready || !overload_flag)
            fail("no wake-up, or the flag lost, after an overload during the drop");
        pd = 1'b1;
        cycles(3);
        if (overload_flag)
            fail("overload flag kept after pd rose again");
        cycles(20);

        // overload outside READY and DROP is not read
        pd = 1'b0;
        clamp_beyond = 1'b1;
        cycles(30);
        clamp_beyond = 1'b0;
        wake(taken);
        if (!ready || overload_flag)
            fail("an overload while the bias started was read");

        // supply fault while ready: off at once, no re-wake under ripple, wake after a counted good time
        wake_starts = 0;
        vdda_low = 1'b1;
        cycles(4);
        if (ready || code_out != 0 || bias_en || reset_n || park_n)
            fail("channel not off 4 cycles after vdda_ok fell");
        if (!monitor_en)
            fail("supply monitor off after a supply fault with pd low");
        repeat (12) begin
            vdda_low = 1'b0;
            cycles(60);
            vdda_low = 1'b1;
            cycles(20);
        end
        if (wake_starts != 0)
            fail($sformatf("%0d wake-ups under supply ripple", wake_starts));
        vdda_low = 1'b0;
        taken = 0;
        while (!bias_en && taken < 400) begin
            @(posedge clk);
            taken++;
        end
        $display("wake after a supply fault began %0d cycles after vdda returned", taken);
        if (taken < 128 || taken > 128 + 8)
            fail($sformatf("wake after a supply fault began %0d cycles after vdda returned", taken));
        wake(taken);
        if (!ready || code_out != 9'd55)
            fail("no ready after vdda returned");

        // vdda low at wake-up: the switches stay closed until the monitor reads good
        pd = 1'b1;
        cycles(20);
        vdda_low = 1'b1;
        pd = 1'b0;
        cycles(60);
        if (reset_n || park_n)
            fail("switches opened while vdda_ok was low at wake-up");
        vdda_low = 1'b0;
        wake(taken);
        if (!ready)
            fail("no ready once vdda_ok rose at wake-up");

        // pd during a supply fault clears the fault's wait
        vdda_low = 1'b1;
        cycles(5);
        pd = 1'b1;
        vdda_low = 1'b0;
        cycles(10);
        pd = 1'b0;
        wake(taken);
        if (!ready)
            fail("no wake-up after pd cleared a supply fault");
        if (taken > 2 + 16 + 64 + 8 + 8)
            fail($sformatf("wake-up after pd cleared a supply fault took %0d cycles", taken));

        // rst_n while ready
        rst_n = 1'b0;
        #5;
        if ({monitor_en, bias_en, reset_n, park_n, code_out, ready, overload_flag} != 0)
            fail("rst_n did not force power-down");
        cycles(2);
        rst_n = 1'b1;
        pd = 1'b1;
        cycles(10);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
