module sequencer_counts;
    localparam int SYNC_STAGES = 2;
    localparam int BIAS_MIN_CYCLES = 16;
    localparam int BIAS_OK_CYCLES = 8;
endmodule
