`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic       overload,
    input  logic       vdda_ok,
    input  logic [8:0] code,
    input  logic [7:0] cp_code,
    input  logic       filter_fast,
    output logic       monitor_en,
    output logic       bias_en,
    output logic       reset_n,
    output logic       park_n,
    output logic [8:0] code_out,
    output logic [7:0] cp_code_out,
    output logic       filter_fast_out,
    output logic       ready,
    output logic       overload_flag
);

    localparam int SYNC_STAGES = 2;
    localparam int BIAS_MIN_CYCLES = 16;
    localparam int BIAS_OK_CYCLES = 8;
    localparam int APPLY_CYCLES = 4;
    localparam int SETTLE_CYCLES = 64;
    localparam int DROP_CYCLES = 8;
    // vdda must stay good this long after a supply fault before the channel wakes again,
    // so ripple across the monitor's trip point cannot re-wake it
    localparam int GOOD_CYCLES = 128;

    typedef enum logic [3:0] {
        OFF,
        BIAS,
        APPLY,
        SETTLE,
        READY,
        GLIDE,
        HOLD,
        DROP,
        CLOSE,
        CLEAR
    } state_t;

    state_t state, state_next;
    logic [7:0] count, count_next;
    logic [3:0] ok_run;
    logic supply_fault, supply_fault_next;
    logic [SYNC_STAGES-1:0] pd_sync, ok_sync, overload_sync, good_sync;
    logic pd_s, ok_s, overload_s, good_s;
    logic good_long;
    logic open_next;
    logic [7:0] cp_next;
    logic pd_last;
    logic [1:0] reset_sync;
    logic rst_n_s;
    logic sleep;
    logic gated_clk;

    // reset synchroniser: rst_n acts at once and is released on the clock. Its reset also clears sleep, so
    // the gated clock runs for the release.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n_s = reset_sync[1];

    // synchronisers; each rests at the power-down side
    always_ff @(posedge clk or negedge rst_n_s) begin
        if (!rst_n_s)
            pd_sync <= '1;
        else
            pd_sync <= {pd_sync[SYNC_STAGES-2:0], pd};
    end

    // these hold while asleep and are stale for two cycles after a wake, which the 16-cycle BIAS state covers
    always_ff @(posedge gated_clk or negedge rst_n_s) begin
        if (!rst_n_s) begin
            ok_sync <= '0;
            overload_sync <= '0;
            good_sync <= '0;
        end else begin
            ok_sync <= {ok_sync[SYNC_STAGES-2:0], bias_ok};
            overload_sync <= {overload_sync[SYNC_STAGES-2:0], overload};
            good_sync <= {good_sync[SYNC_STAGES-2:0], vdda_ok};
        end
    end

    assign pd_s = pd_sync[SYNC_STAGES-1];

    // clock gate: asleep in OFF with pd high, where only the pd synchroniser and this flop see the clock.
    // sleep changes just after a rising edge, while clk is high, so the OR gate passes no partial pulse. It is
    // computed from the pd value of the next edge, so a wake leaves on the same edge as without the gate.
    always_ff @(posedge clk or negedge rst_n_s) begin
        if (!rst_n_s)
            sleep <= 1'b0;
        else
            sleep <= state == OFF && pd_s && pd_sync[SYNC_STAGES-2];
    end

    assign gated_clk = clk | sleep;
    assign ok_s = ok_sync[SYNC_STAGES-1];
    assign overload_s = overload_sync[SYNC_STAGES-1];
    assign good_s = good_sync[SYNC_STAGES-1];

    // consecutive bias_ok cycles, saturating
    always_ff @(posedge gated_clk or negedge rst_n_s) begin
        if (!rst_n_s)
            ok_run <= '0;
        else if (state != BIAS || !ok_s)
            ok_run <= '0;
        else if (ok_run != BIAS_OK_CYCLES[3:0])
            ok_run <= ok_run + 4'd1;
    end

    // after a supply fault, count holds the consecutive vdda_ok cycles in OFF
    assign good_long = count == 8'(GOOD_CYCLES);

    // sequence
    always_comb begin
        state_next = state;
        count_next = count + 8'd1;
        supply_fault_next = supply_fault;
        case (state)
            OFF: begin
                if (!supply_fault || pd_s || !good_s)
                    count_next = '0;
                else if (good_long)
                    count_next = count;
                if (pd_s)
                    supply_fault_next = 1'b0;
                else if (!supply_fault || good_long) begin
                    state_next = BIAS;
                    count_next = '0;
                    supply_fault_next = 1'b0;
                end
            end
            BIAS: begin
                if (count == 8'(BIAS_MIN_CYCLES))
                    count_next = count;
                if (pd_s) begin
                    state_next = CLOSE;
                    count_next = '0;
                end else if (count >= 8'(BIAS_MIN_CYCLES - 1) && ok_run == BIAS_OK_CYCLES[3:0] && good_s) begin
                    state_next = APPLY;
                    count_next = '0;
                end
            end
            // cp_code is applied with the reset switch still closed, so the charge of its first step flows through it
            APPLY: begin
                if (pd_s || !ok_s) begin
                    state_next = CLOSE;
                    count_next = '0;
                end else if (count == 8'(APPLY_CYCLES - 1)) begin
                    state_next = SETTLE;
                    count_next = '0;
                end
            end
            SETTLE: begin
                if (pd_s || !ok_s) begin
                    state_next = DROP;
                    count_next = '0;
                end else if (count == 8'(SETTLE_CYCLES - 1)) begin
                    if (cp_code == cp_code_out)
                        state_next = READY;
                    else
                        state_next = GLIDE;
                    count_next = '0;
                end
            end
            READY: begin
                count_next = '0;
                if (pd_s || !ok_s)
                    state_next = DROP;
                else if (overload_s)
                    state_next = HOLD;
                else if (cp_code != cp_code_out)
                    state_next = GLIDE;
            end
            // a new cp_code is taken one step a cycle with the code removed, because a larger step
            // injects more charge than the headstage can hold
            GLIDE: begin
                count_next = '0;
                if (pd_s || !ok_s)
                    state_next = DROP;
                else if (overload_s)
                    state_next = HOLD;
                else if (cp_code == cp_code_out)
                    state_next = READY;
            end
            // overload: the code is removed and the channel stays awake with ready low until pd
            HOLD: begin
                count_next = '0;
                if (pd_s || !ok_s)
                    state_next = DROP;
            end
            DROP: begin
                if (count == 8'(DROP_CYCLES - 1)) begin
                    state_next = CLOSE;
                    count_next = '0;
                end
            end
            // one cycle each: the switches close, then cp_code goes to 0 in one step, then the bias stops
            CLOSE: begin
                state_next = CLEAR;
                count_next = '0;
            end
            CLEAR: begin
                state_next = OFF;
                count_next = '0;
            end
            default: begin
                state_next = CLOSE;
                count_next = '0;
            end
        endcase

        // a supply fault has already closed park and reset through the analog path
        if (state != OFF && state != BIAS && !good_s) begin
            state_next = OFF;
            count_next = '0;
            supply_fault_next = 1'b1;
        end
    end

    always_ff @(posedge gated_clk or negedge rst_n_s) begin
        if (!rst_n_s) begin
            state <= OFF;
            count <= '0;
            supply_fault <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            supply_fault <= supply_fault_next;
        end
    end

    assign open_next = state_next == SETTLE || state_next == READY || state_next == GLIDE || state_next == HOLD
        || state_next == DROP;

    // applied cp_code: taken whole with the switches closed, glided while open, cleared with them closed
    always_comb begin
        cp_next = cp_code_out;
        if (state_next == OFF || state_next == CLEAR)
            cp_next = '0;
        else if (state_next == APPLY && state == BIAS)
            cp_next = cp_code;
        else if (state_next == GLIDE && state == GLIDE)
            cp_next = cp_code > cp_code_out ? cp_code_out + 8'd1 : cp_code_out - 8'd1;
    end

    // overload flag, read in READY, GLIDE and DROP, kept until pd next rises
    always_ff @(posedge gated_clk or negedge rst_n_s) begin
        if (!rst_n_s)
            pd_last <= 1'b1;
        else
            pd_last <= pd_s;
    end

    always_ff @(posedge gated_clk or negedge rst_n_s) begin
        if (!rst_n_s)
            overload_flag <= 1'b0;
        else if (pd_s && !pd_last)
            overload_flag <= 1'b0;
        else if (overload_s && (state == READY || state == GLIDE || state == DROP))
            overload_flag <= 1'b1;
    end

    // registered outputs, all low in power-down
    always_ff @(posedge gated_clk or negedge rst_n_s) begin
        if (!rst_n_s) begin
            monitor_en <= 1'b0;
            bias_en <= 1'b0;
            reset_n <= 1'b0;
            park_n <= 1'b0;
            cp_code_out <= '0;
            filter_fast_out <= 1'b0;
            ready <= 1'b0;
        end else begin
            monitor_en <= !pd_s || state_next != OFF;
            bias_en <= state_next != OFF;
            reset_n <= open_next;
            park_n <= open_next;
            cp_code_out <= cp_next;
            filter_fast_out <= filter_fast && cp_next != 0;
            ready <= state_next == READY && !overload_s;
        end
    end

    // the code follows its synchronous input while ready, so it is applied on the edge that the chip's own
    // register gives it, with no second register here
    assign code_out = ready ? code : '0;

endmodule
