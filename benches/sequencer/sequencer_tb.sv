`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime PERIOD = 1us;
    localparam int SYNC_CYCLES = 2;
    localparam int BIAS_MIN_CYCLES = 16;
    localparam int APPLY_CYCLES = 4;
    localparam int SETTLE_CYCLES = 64;
    localparam int DROP_CYCLES = 8;
    localparam int WAKE_CYCLES = SYNC_CYCLES + BIAS_MIN_CYCLES + APPLY_CYCLES + SETTLE_CYCLES;

    logic clk = 1'b0;
    logic rst_n;
    logic pd = 1'b1;
    logic supply_dip = 1'b0;
    logic vdda_low = 1'b0;
    logic clamp_beyond = 1'b0;
    logic [8:0] code = 9'd143;
    logic [7:0] cp_code = 8'd0;
    logic filter_fast = 1'b0;
    logic bias_ok, vdda_ok, overload, settled;
    logic monitor_en, bias_en, reset_n, park_n, ready, overload_flag, filter_fast_out;
    logic [8:0] code_out;
    logic [7:0] cp_code_out;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    sequencer dut (
        .clk, .rst_n, .pd, .bias_ok, .overload, .vdda_ok, .code, .cp_code, .filter_fast,
        .monitor_en, .bias_en, .reset_n, .park_n, .code_out, .cp_code_out, .filter_fast_out, .ready, .overload_flag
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
    int cp_steady_cycles = 0;
    int cp_zero_cycles = 0;
    int wake_starts = 0;
    logic reset_n_last = 1'b0;
    logic bias_en_last = 1'b0;
    logic filter_fast_last = 1'b0;
    logic [8:0] code_out_last = '0;
    logic [7:0] cp_code_out_last = '0;
    logic cp_moved, no_fault;

    function automatic bit unknown(input logic [31:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    always @(posedge clk) begin
        #1;
        checks++;
        if (unknown({monitor_en, bias_en, reset_n, park_n, code_out, cp_code_out, filter_fast_out, ready, overload_flag})) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns", $time);
        end
        // bias_ok reaches the logic through two synchroniser stages
        if (code_out != 0 && !(open_cycles >= 64 && bias_en && ok_low_cycles < 3))
            fail($sformatf("compensation applied before the headstage settled (open %0d, bias_en %b, bias_ok %b)", open_cycles, bias_en, bias_ok));
        // rst_n forces every output low at once, and a supply fault has the analog path close park and
        // reset and remove the code without the clock, so the order is checked only out of both
        no_fault = rst_n && good_cycles > 2;
        if (no_fault && reset_n_last && !reset_n && zero_code_cycles < 8)
            fail("reset closed less than 8 cycles after the code went to 0");
        if (no_fault && bias_en_last && !bias_en && (closed_cycles < 2 || code_out != 0))
            fail("bias_en fell before the switches closed and the code was 0");
        if (monitor_en !== 1'b1 && bias_en)
            fail("bias on without the supply monitor");
        if (reset_n != park_n)
            fail("reset and park switches out of step");
        if ((reset_n || code_out != 0 || cp_code_out != 0 || filter_fast_out) && !bias_en)
            fail("switches open, code or cp_code applied or fast filter on without bias");
        if (ready && code_out != code_out_last && code_out != code)
            fail("code applied other than the registered code");
        if (ready != (code_out == code && open_cycles >= 64 && bias_en) && ready)
            fail("ready high with the code not applied");
        if (ready && cp_code_out !== cp_code)
            fail($sformatf("ready with cp_code_out %0d against cp_code %0d", cp_code_out, cp_code));

        // cp_code_out: whole steps with the reset switch closed, single steps with the code removed otherwise
        cp_moved = cp_code_out != cp_code_out_last;
        if (no_fault && cp_moved && (reset_n || reset_n_last) && (int'(cp_code_out) - int'(cp_code_out_last)) ** 2 != 1)
            fail($sformatf("cp_code_out moved from %0d to %0d with the reset switch open", cp_code_out_last, cp_code_out));
        if (no_fault && cp_moved && (code_out != 0 || code_out_last != 0))
            fail("cp_code_out moved with the code applied");
        if (code_out != 0 && cp_moved)
            fail("code applied while cp_code_out moved");
        if (reset_n && !reset_n_last && (cp_moved || cp_steady_cycles < APPLY_CYCLES - 1))
            fail($sformatf("reset opened %0d cycles after cp_code_out last moved", cp_steady_cycles + 1));
        if (no_fault && reset_n_last && !reset_n && cp_moved)
            fail("cp_code_out moved as the reset switch closed");
        if (no_fault && bias_en_last && !bias_en && cp_zero_cycles < 1)
            fail("bias_en fell on the edge that cleared cp_code_out");

        // fast filter only with cp_code applied
        if (filter_fast_out && cp_code_out == 0)
            fail("fast filter on with cp_code_out at 0");
        if (filter_fast_out && !filter_fast && !filter_fast_last)
            fail("fast filter on without filter_fast");
        if (rst_n && !filter_fast_out && cp_code_out != 0 && filter_fast && filter_fast_last)
            fail("filter_fast not honoured with cp_code_out applied");

        open_cycles = reset_n && park_n ? open_cycles + 1 : 0;
        zero_code_cycles = code_out == 0 ? zero_code_cycles + 1 : 0;
        closed_cycles = !reset_n && !park_n ? closed_cycles + 1 : 0;
        ok_low_cycles = bias_ok ? 0 : ok_low_cycles + 1;
        good_cycles = vdda_ok ? good_cycles + 1 : 0;
        cp_steady_cycles = cp_moved ? 0 : cp_steady_cycles + 1;
        cp_zero_cycles = cp_code_out == 0 ? cp_zero_cycles + 1 : 0;
        if (bias_en && !bias_en_last)
            wake_starts++;
        reset_n_last = reset_n;
        bias_en_last = bias_en;
        filter_fast_last = filter_fast;
        code_out_last = code_out;
        cp_code_out_last = cp_code_out;
    end

    // every case is a part, passed with no failure of its own
    int parts = 0;
    int parts_passed = 0;
    int part_failures = 0;
    string part_name = "";

    task automatic part(input string name);
        if (part_name != "") begin
            parts++;
            if (failures == part_failures)
                parts_passed++;
            $display("%s: %s", failures == part_failures ? "pass" : "FAIL", part_name);
        end
        part_name = name;
        part_failures = failures;
    endtask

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


    // inputs of the new cases change on the falling edge, away from the sequencer's sampling edge
    task automatic fall();
        @(negedge clk);
    endtask

    // one rising edge, then the outputs read after it
    task automatic next_edge();
        @(posedge clk);
        #2;
    endtask

    // wake-up from pd falling: cp_code_out with the reset switch closed, reset 4 cycles later, the code
    // and ready 64 cycles after that
    task automatic wake_order(input string what);
        int edges, applied_at, opened_at, code_at;
        applied_at = -1;
        opened_at = -1;
        code_at = -1;
        fall();
        pd = 1'b0;
        for (edges = 1; edges <= 200 && !ready; edges++) begin
            next_edge();
            if (applied_at < 0 && cp_code_out != 0) begin
                applied_at = edges;
                if (reset_n || park_n)
                    fail($sformatf("%s: cp_code_out applied with the switches open", what));
                if (cp_code_out != cp_code)
                    fail($sformatf("%s: cp_code_out %0d applied, cp_code %0d", what, cp_code_out, cp_code));
            end
            if (opened_at < 0 && reset_n)
                opened_at = edges;
            if (code_at < 0 && code_out != 0)
                code_at = edges;
        end
        $display("%s: cp_code_out at edge %0d, reset_n at %0d, code at %0d", what, applied_at, opened_at, code_at);
        if ((cp_code != 0 && (applied_at < 0 || opened_at - applied_at != APPLY_CYCLES))
                || code_at - opened_at != SETTLE_CYCLES)
            fail($sformatf("%s: cp_code_out at edge %0d, reset_n at %0d, code at %0d", what, applied_at, opened_at, code_at));
        if (!ready || code_out != code || cp_code_out != cp_code)
            fail($sformatf("%s: ready %b, code_out %0d, cp_code_out %0d", what, ready, code_out, cp_code_out));
    endtask

    // a new cp_code while ready: the code removed, one step a cycle toward the target in force, the code
    // applied again one edge after the last step; change_after steps in, the target moves to second
    task automatic glide(input string what, input logic [7:0] target, input int change_after,
                         input logic [7:0] second, output int steps, output int edges);
        logic [7:0] previous;
        logic [7:0] start;
        int expected;
        start = cp_code_out;
        steps = 0;
        expected = target > start ? target - start : start - target;
        fall();
        cp_code = target;
        next_edge();
        edges = 1;
        if (ready || code_out != 0 || cp_code_out != start)
            fail($sformatf("%s: first edge ready %b, code_out %0d, cp_code_out %0d", what, ready, code_out, cp_code_out));
        while (!ready && edges < 600) begin
            previous = cp_code_out;
            if (steps == change_after && cp_code != second) begin
                fall();
                cp_code = second;
                expected = steps + (second > previous ? second - previous : previous - second);
            end
            next_edge();
            edges++;
            if (cp_code_out != previous) begin
                steps++;
                if (cp_code_out != (cp_code > previous ? previous + 8'd1 : previous - 8'd1))
                    fail($sformatf("%s: step from %0d to %0d toward %0d", what, previous, cp_code_out, cp_code));
                if (ready || code_out != 0)
                    fail($sformatf("%s: code %0d or ready %b during the step to %0d", what, code_out, ready, cp_code_out));
            end else if (!ready) begin
                fail($sformatf("%s: no step at %0d toward %0d, ready low", what, cp_code_out, cp_code));
            end
        end
        $display("%s: %0d steps from %0d to %0d, ready again after %0d edges", what, steps, start, cp_code_out, edges);
        if (!ready || code_out != code || cp_code_out != cp_code)
            fail($sformatf("%s: ready %b, code_out %0d, cp_code_out %0d at the end", what, ready, code_out, cp_code_out));
        if (steps != expected || edges != steps + 2)
            fail($sformatf("%s: %0d steps over %0d edges, expected %0d steps", what, steps, edges, expected));
    endtask

    // edges from an input change on a falling edge to the code at 0, the switches closed, cp_code_out at 0
    // and bias_en low, with the cp_code_out steps counted on the way
    task automatic watch_drop(input string what, output int code_at, output int closed_at, output int cleared_at,
                              output int off_at, output int steps);
        logic [7:0] previous;
        int edges;
        code_at = code_out == 0 ? 0 : -1;
        closed_at = -1;
        cleared_at = -1;
        off_at = -1;
        steps = 0;
        for (edges = 1; edges <= 40 && off_at < 0; edges++) begin
            previous = cp_code_out;
            next_edge();
            if (code_at < 0 && code_out == 0)
                code_at = edges;
            if (closed_at < 0 && !reset_n)
                closed_at = edges;
            if (cleared_at < 0 && cp_code_out == 0)
                cleared_at = edges;
            if (off_at < 0 && !bias_en)
                off_at = edges;
            if (cp_code_out != previous && cp_code_out != 0)
                steps++;
        end
        $display("%s: code 0 at edge %0d, closed at %0d, cp_code_out 0 at %0d, bias_en low at %0d, %0d steps",
                 what, code_at, closed_at, cleared_at, off_at, steps);
    endtask

    // the power-down order of pd and of bias_ok lost: edges counted from the input change
    task automatic check_drop(input string what, input int code_at, input int closed_at, input int cleared_at,
                              input int off_at);
        if (code_at > SYNC_CYCLES + 1 || closed_at != SYNC_CYCLES + 1 + DROP_CYCLES
                || cleared_at != closed_at + 1 || off_at != cleared_at + 1)
            fail($sformatf("%s: code 0 at edge %0d, closed at %0d, cp_code_out 0 at %0d, bias_en low at %0d",
                           what, code_at, closed_at, cleared_at, off_at));
    endtask

    int taken;
    int steps, edges;
    int code_at, closed_at, cleared_at, off_at;

    initial begin
        // every output known while rst_n is low, whatever the inputs
        part("reset test");
        pd = 1'bx;
        code = 'x;
        cp_code = 'x;
        filter_fast = 1'bx;
        #1;
        rst_n = 1'b0;
        #2;
        if (unknown({monitor_en, bias_en, reset_n, park_n, code_out, cp_code_out, filter_fast_out, ready, overload_flag})) begin
            unknown_outputs++;
            $display("UNKNOWN during reset");
        end
        if ({monitor_en, bias_en, reset_n, park_n, code_out, cp_code_out, filter_fast_out, ready, overload_flag} != 0)
            fail("outputs not in the power-down state during reset");
        pd = 1'b1;
        code = 9'd143;
        cp_code = 8'd0;
        filter_fast = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(10);
        expect_state("after reset", 1'b0, 1'b0);

        part("normal wake-up");
        wake(taken);
        $display("wake-up took %0d cycles", taken);
        if (taken < WAKE_CYCLES || taken > WAKE_CYCLES + 8)
            fail($sformatf("wake-up took %0d cycles", taken));
        if (!settled)
            fail("ready before the headstage settled");
        if (code_out != 9'd143)
            fail("code not applied at ready");

        // one edge
        part("code change while ready");
        code = 9'd200;
        @(posedge clk);
        #2;
        if (code_out != 9'd200)
            fail("code change not applied on the next edge");
        code = 9'd55;
        cycles(3);
        if (code_out != 9'd55)
            fail("second code change not applied");

        part("normal power-down");
        pd = 1'b1;
        cycles(3);
        if (ready || code_out != 0)
            fail("code not removed within 3 cycles of pd");
        cycles(20);
        expect_state("after power-down", 1'b0, 1'b0);
        if (reset_n || park_n)
            fail("switches open after power-down");

        part("pd toggled while the bias starts");
        wake(taken);
        pd = 1'b1;
        cycles(1);
        pd = 1'b0;
        cycles(2);
        pd = 1'b1;
        cycles(30);
        expect_state("pd toggled during wake-up", 1'b0, 1'b0);

        part("pd toggled while the headstage settles");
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

        part("bias_ok lost while ready, then recovered");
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

        // code removed, ready dropped, the channel stays awake, flag kept until pd
        part("overload while ready");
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

        // flagged, and kept through the power-down until pd next rises
        part("overload during the drop");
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

        part("overload while the bias starts is not read");
        pd = 1'b0;
        clamp_beyond = 1'b1;
        cycles(30);
        clamp_beyond = 1'b0;
        wake(taken);
        if (!ready || overload_flag)
            fail("an overload while the bias started was read");

        // off at once, no re-wake under ripple, wake after a counted good time
        part("supply fault while ready");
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

        // the switches stay closed until the monitor reads good
        part("vdda low at wake-up");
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

        part("pd during a supply fault clears the fault's wait");
        vdda_low = 1'b1;
        cycles(5);
        pd = 1'b1;
        vdda_low = 1'b0;
        cycles(10);
        pd = 1'b0;
        wake(taken);
        if (!ready)
            fail("no wake-up after pd cleared a supply fault");
        if (taken > WAKE_CYCLES + 8 + 8)
            fail($sformatf("wake-up after pd cleared a supply fault took %0d cycles", taken));

        part("wake-up order with cp_code set");
        fall();
        pd = 1'b1;
        cycles(20);
        cp_code = 8'd172;
        wake_order("wake-up with cp_code 172");

        part("glides up and down, and the target moved mid-glide");
        glide("glide up", 8'd180, -1, 8'd0, steps, edges);
        glide("glide down", 8'd170, -1, 8'd0, steps, edges);
        glide("target raised mid-glide", 8'd190, 5, 8'd200, steps, edges);
        glide("target reversed mid-glide", 8'd230, 12, 8'd150, steps, edges);
        glide("glide to 255", 8'd255, -1, 8'd0, steps, edges);

        // on one edge, without a glide
        part("code change with cp_code set");
        fall();
        code = 9'd300;
        next_edge();
        if (code_out != 9'd300 || !ready || cp_code_out != 8'd255)
            fail("code change with cp_code set not applied on the next edge");
        fall();
        code = 9'd55;
        next_edge();

        // no glide, code 0, close, cp_code_out 0, bias off
        part("power-down during a glide");
        fall();
        cp_code = 8'd20;
        repeat (10)
            next_edge();
        if (ready || code_out != 0 || cp_code_out != 8'd255 - 9)
            fail($sformatf("glide before power-down: ready %b, code_out %0d, cp_code_out %0d", ready, code_out, cp_code_out));
        fall();
        pd = 1'b1;
        watch_drop("power-down during a glide", code_at, closed_at, cleared_at, off_at, steps);
        check_drop("power-down during a glide", code_at, closed_at, cleared_at, off_at);
        if (steps > SYNC_CYCLES)
            fail($sformatf("power-down during a glide: %0d steps after pd", steps));
        cycles(5);
        expect_state("after power-down during a glide", 1'b0, 1'b0);

        part("power-down from ready with cp_code set");
        wake_order("wake-up with cp_code 20");
        fall();
        pd = 1'b1;
        watch_drop("power-down with cp_code set", code_at, closed_at, cleared_at, off_at, steps);
        check_drop("power-down with cp_code set", code_at, closed_at, cleared_at, off_at);
        if (code_at != SYNC_CYCLES + 1 || steps != 0)
            fail("power-down with cp_code set: code not removed first, or cp_code_out moved");
        cycles(5);

        // the order of a power-down, then a wake-up with cp_code applied again
        part("bias_ok lost while ready with cp_code set");
        wake_order("wake-up with cp_code 20 again");
        fall();
        supply_dip = 1'b1;
        watch_drop("bias_ok lost with cp_code set", code_at, closed_at, cleared_at, off_at, steps);
        check_drop("bias_ok lost with cp_code set", code_at, closed_at, cleared_at, off_at);
        if (code_at != SYNC_CYCLES + 1 || steps != 0)
            fail("bias_ok lost with cp_code set: code not removed first, or cp_code_out moved");
        fall();
        supply_dip = 1'b0;
        wake(taken);
        if (!ready || cp_code_out != 8'd20 || code_out != 9'd55)
            fail("no recovery with cp_code after bias_ok returned");

        part("bias_ok lost during a glide");
        fall();
        cp_code = 8'd120;
        cycles(30);
        fall();
        supply_dip = 1'b1;
        watch_drop("bias_ok lost during a glide", code_at, closed_at, cleared_at, off_at, steps);
        check_drop("bias_ok lost during a glide", code_at, closed_at, cleared_at, off_at);
        if (steps > SYNC_CYCLES)
            fail($sformatf("bias_ok lost during a glide: %0d steps after bias_ok fell", steps));
        fall();
        supply_dip = 1'b0;
        wake(taken);
        if (!ready || cp_code_out != 8'd120)
            fail("no recovery with cp_code after bias_ok returned during a glide");

        // everything off on one edge, cp_code_out with bias_en
        part("supply fault with cp_code set");
        fall();
        vdda_low = 1'b1;
        watch_drop("supply fault with cp_code set", code_at, closed_at, cleared_at, off_at, steps);
        if (code_at != SYNC_CYCLES + 1 || closed_at != code_at || cleared_at != code_at || off_at != code_at || steps != 0)
            fail("supply fault with cp_code set: code, switches, cp_code_out and bias not off on one edge");
        if (!monitor_en)
            fail("supply monitor off after a supply fault with pd low");
        fall();
        vdda_low = 1'b0;
        cycles(140);
        wake(taken);
        if (!ready || cp_code_out != 8'd120 || code_out != 9'd55)
            fail("no wake-up with cp_code after the supply fault");

        part("supply fault during a glide");
        fall();
        cp_code = 8'd10;
        cycles(20);
        fall();
        vdda_low = 1'b1;
        watch_drop("supply fault during a glide", code_at, closed_at, cleared_at, off_at, steps);
        if (closed_at != SYNC_CYCLES + 1 || cleared_at != closed_at || off_at != closed_at || steps > SYNC_CYCLES)
            fail("supply fault during a glide: switches, cp_code_out and bias not off on one edge");
        fall();
        vdda_low = 1'b0;
        cycles(140);
        wake_order("wake-up with cp_code 10 after a supply fault");

        // the code removed, cp_code_out kept, cp_code not taken in HOLD
        part("overload with cp_code set");
        fall();
        clamp_beyond = 1'b1;
        cycles(4);
        if (ready || code_out != 0 || cp_code_out != 8'd10 || !overload_flag || !reset_n)
            fail("overload with cp_code set: code held, cp_code_out moved, no flag or switches closed");
        fall();
        clamp_beyond = 1'b0;
        cp_code = 8'd40;
        cycles(50);
        if (ready || code_out != 0 || cp_code_out != 8'd10)
            fail("cp_code taken or code applied in overload");
        fall();
        pd = 1'b1;
        watch_drop("power-down after an overload with cp_code set", code_at, closed_at, cleared_at, off_at, steps);
        check_drop("power-down after an overload with cp_code set", code_at, closed_at, cleared_at, off_at);
        cycles(5);
        wake_order("wake-up with cp_code 40 after an overload");
        if (overload_flag)
            fail("overload flag kept after pd rose with cp_code set");

        // the glide stops and cp_code_out is kept
        part("overload during a glide");
        fall();
        pd = 1'b1;
        cycles(20);
        wake_order("wake-up with cp_code 40 before an overload in a glide");
        fall();
        cp_code = 8'd200;
        cycles(10);
        fall();
        clamp_beyond = 1'b1;
        cycles(4);
        if (ready || code_out != 0 || !overload_flag)
            fail("overload during a glide: code applied, ready or no flag");
        taken = cp_code_out;
        if (taken < 40 + 10 || taken > 40 + 10 + SYNC_CYCLES + 1)
            fail($sformatf("overload during a glide: cp_code_out %0d", taken));
        fall();
        clamp_beyond = 1'b0;
        cycles(30);
        if (cp_code_out != taken || ready)
            fail("glide resumed in overload");
        fall();
        pd = 1'b1;
        watch_drop("power-down after an overload in a glide", code_at, closed_at, cleared_at, off_at, steps);
        check_drop("power-down after an overload in a glide", code_at, closed_at, cleared_at, off_at);
        cycles(5);

        // glided once the settling time is over, with the code applied only at the new value
        part("cp_code changed while the headstage settles");
        cp_code = 8'd40;
        fall();
        pd = 1'b0;
        repeat (50)
            next_edge();
        if (!reset_n || cp_code_out != 8'd40 || code_out != 0)
            fail("switches closed, cp_code_out other than 40 or code applied 50 cycles into the wake-up");
        fall();
        cp_code = 8'd47;
        for (taken = 50; !ready && taken < 200; taken++)
            next_edge();
        $display("wake-up with cp_code changed from 40 to 47 while settling took %0d cycles", taken);
        if (!ready || cp_code_out != 8'd47 || taken != SYNC_CYCLES + BIAS_MIN_CYCLES + 1 + APPLY_CYCLES + SETTLE_CYCLES + 7 + 1)
            fail($sformatf("wake-up with cp_code changed while settling: ready %b after %0d cycles, cp_code_out %0d",
                           ready, taken, cp_code_out));
        fall();
        pd = 1'b1;
        cycles(20);

        // never honoured, through the wake-up and in ready
        part("filter_fast with cp_code 0");
        cp_code = 8'd0;
        filter_fast = 1'b1;
        wake_order("wake-up with cp_code 0 and filter_fast");
        for (edges = 0; edges < 20; edges++) begin
            next_edge();
            if (filter_fast_out)
                fail("fast filter on with cp_code 0");
        end

        // the filter follows cp_code_out's first step
        part("glide from cp_code 0 with filter_fast");
        fall();
        cp_code = 8'd3;
        edges = 0;
        while (cp_code_out == 0 && edges < 10) begin
            next_edge();
            edges++;
        end
        if (!filter_fast_out)
            fail("fast filter not on with cp_code_out's first step");
        while (!ready && edges < 10) begin
            next_edge();
            edges++;
        end
        if (!ready || cp_code_out != 8'd3 || !filter_fast_out)
            fail("not ready, or the fast filter off, after a glide to cp_code 3 with filter_fast");

        part("filter_fast followed on the next edge in both directions");
        fall();
        filter_fast = 1'b0;
        next_edge();
        if (filter_fast_out)
            fail("fast filter kept after filter_fast fell");
        fall();
        filter_fast = 1'b1;
        next_edge();
        if (!filter_fast_out)
            fail("fast filter not on the next edge after filter_fast rose");

        // the filter falls with cp_code_out's last step
        part("glide to cp_code 0 with filter_fast");
        fall();
        cp_code = 8'd0;
        edges = 0;
        while (cp_code_out != 0 && edges < 10) begin
            next_edge();
            edges++;
            if (filter_fast_out != (cp_code_out != 0))
                fail($sformatf("fast filter %b at cp_code_out %0d", filter_fast_out, cp_code_out));
        end
        cycles(3);
        if (!ready || filter_fast_out)
            fail("not ready, or the fast filter on, after a glide to cp_code 0");

        // off with cp_code_out, after the switches closed
        part("power-down with the fast filter on");
        glide("glide to 90 with filter_fast", 8'd90, -1, 8'd0, steps, edges);
        if (!filter_fast_out)
            fail("fast filter not on at cp_code 90");
        fall();
        pd = 1'b1;
        for (edges = 1; edges <= 40 && bias_en; edges++) begin
            next_edge();
            if (filter_fast_out != (cp_code_out != 0))
                fail("fast filter not following cp_code_out through the power-down");
        end
        cycles(20);
        expect_state("power-down with the fast filter", 1'b0, 1'b0);
        if (filter_fast_out || cp_code_out != 0)
            fail("fast filter or cp_code_out left on in power-down");
        wake_order("wake-up with cp_code 90 and filter_fast");
        if (!filter_fast_out)
            fail("fast filter not on after a wake-up with cp_code 90");

        part("rst_n while ready with cp_code and the fast filter applied");
        if (!ready || cp_code_out == 0 || !filter_fast_out)
            fail("not ready with cp_code and the fast filter applied before rst_n");
        rst_n = 1'b0;
        #5;
        if ({monitor_en, bias_en, reset_n, park_n, code_out, cp_code_out, filter_fast_out, ready, overload_flag} != 0)
            fail("rst_n did not force power-down");
        cycles(2);
        rst_n = 1'b1;
        pd = 1'b1;
        cycles(10);

        part("");
        $display("cases = %0d", parts);
        $display("cases_passed = %0d", parts_passed);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
