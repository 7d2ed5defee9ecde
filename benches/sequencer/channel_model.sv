`timescale 1ns / 1ps

// behavioural channel: bias_ok follows bias_en after the bias start-up time, vdda_ok follows
// monitor_en after the monitor's start while vdda is good, overload follows the clamp while
// biased, and the electrode settles a fixed time after the reset switch opens
module channel_model #(
    parameter realtime BIAS_START = 4us,
    parameter realtime MONITOR_START = 3us,
    parameter realtime SETTLE_TIME = 55us
) (
    input  logic       monitor_en,
    input  logic       bias_en,
    input  logic       reset_n,
    input  logic       park_n,
    input  logic [8:0] code_out,
    input  logic       supply_dip,
    input  logic       vdda_low,
    input  logic       clamp_beyond,
    output logic       bias_ok,
    output logic       vdda_ok,
    output logic       overload,
    output logic       settled
);

    realtime opened_at;

    initial begin
        bias_ok = 1'b0;
        vdda_ok = 1'b0;
        settled = 1'b0;
        opened_at = 0;
    end

    always @(bias_en or supply_dip) begin
        if (!bias_en || supply_dip)
            bias_ok = 1'b0;
        else
            bias_ok <= #(BIAS_START) bias_en && !supply_dip;
    end

    // the monitor rests at vdda low while it is off or starting
    always @(monitor_en or vdda_low) begin
        if (!monitor_en || vdda_low)
            vdda_ok = 1'b0;
        else
            vdda_ok <= #(MONITOR_START) monitor_en && !vdda_low;
    end

    assign overload = bias_en && clamp_beyond;

    always @(reset_n or park_n) begin
        settled = 1'b0;
        if (reset_n && park_n)
            opened_at = $realtime;
    end

    always @(posedge reset_n) begin
        #(SETTLE_TIME);
        if (reset_n && park_n && $realtime - opened_at >= SETTLE_TIME)
            settled = 1'b1;
    end

endmodule
