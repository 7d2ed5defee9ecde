`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic [8:0] code,
    output logic       bias_en,
    output logic       reset_n,
    output logic       park_n,
    output logic [8:0] code_out,
    output logic       ready
);

    localparam int SYNC_STAGES = 2;
    localparam int BIAS_MIN_CYCLES = 16;
    localparam int BIAS_OK_CYCLES = 8;
    localparam int SETTLE_CYCLES = 64;
    localparam int DROP_CYCLES = 8;
    localparam int CLOSE_CYCLES = 2;

    typedef enum logic [2:0] {
        OFF,
        BIAS,
        SETTLE,
        READY,
        DROP,
        CLOSE
    } state_t;

    state_t state, state_next;
    logic [6:0] count, count_next;
    logic [3:0] ok_run;
    logic [SYNC_STAGES-1:0] pd_sync, ok_sync;
    logic pd_s, ok_s;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_sync <= '1;
            ok_sync <= '0;
        end else begin
            pd_sync <= {pd_sync[SYNC_STAGES-2:0], pd};
            ok_sync <= {ok_sync[SYNC_STAGES-2:0], bias_ok};
        end
    end

    assign pd_s = pd_sync[SYNC_STAGES-1];
    assign ok_s = ok_sync[SYNC_STAGES-1];

    // consecutive bias_ok cycles, saturating
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ok_run <= '0;
        else if (state != BIAS || !ok_s)
            ok_run <= '0;
        else if (ok_run != BIAS_OK_CYCLES[3:0])
            ok_run <= ok_run + 4'd1;
    end

    // sequence
    always_comb begin
        state_next = state;
        count_next = count + 7'd1;
        case (state)
            OFF: begin
                count_next = '0;
                if (!pd_s)
                    state_next = BIAS;
            end
            BIAS: begin
                if (count == 7'(BIAS_MIN_CYCLES))
                    count_next = count;
                if (pd_s) begin
                    state_next = CLOSE;
                    count_next = '0;
                end else if (count >= 7'(BIAS_MIN_CYCLES - 1) && ok_run == BIAS_OK_CYCLES[3:0]) begin
                    state_next = SETTLE;
                    count_next = '0;
                end
            end
            SETTLE: begin
                if (pd_s || !ok_s) begin
                    state_next = DROP;
                    count_next = '0;
                end else if (count == 7'(SETTLE_CYCLES - 1)) begin
                    state_next = READY;
                    count_next = '0;
                end
            end
            READY: begin
                count_next = '0;
                if (pd_s || !ok_s)
                    state_next = DROP;
            end
            DROP: begin
                if (count == 7'(DROP_CYCLES - 1)) begin
                    state_next = CLOSE;
                    count_next = '0;
                end
            end
            CLOSE: begin
                if (count == 7'(CLOSE_CYCLES - 1)) begin
                    state_next = OFF;
                    count_next = '0;
                end
            end
            default: begin
                state_next = CLOSE;
                count_next = '0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // registered outputs, all low in power-down
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            reset_n <= 1'b0;
            park_n <= 1'b0;
            code_out <= '0;
            ready <= 1'b0;
        end else begin
            bias_en <= state_next != OFF;
            reset_n <= state_next == SETTLE || state_next == READY || state_next == DROP;
            park_n <= state_next == SETTLE || state_next == READY || state_next == DROP;
            code_out <= state_next == READY ? code : '0;
            ready <= state_next == READY;
        end
    end

endmodule
