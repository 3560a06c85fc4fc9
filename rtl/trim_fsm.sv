`timescale 1ns / 1ps

// At power-up we trim the amplifier offset with a successive-approximation search
// of the 6-bit DAC code, MSB first, driven by the StrongARM latch decisions. Once
// the reset release has passed the synchroniser, the latch is clocked on every
// falling edge of clk, and each rising edge keeps the bit under test (cmp low) or
// clears it (cmp high) and sets the next one. The edge that takes the sixth
// decision raises done, which drops hold and gates the latch clock off until the
// next reset.
module trim_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       latch_clk,
    output logic       hold,
    output logic       done
);

    logic [1:0] reset_sync;
    logic       search_rst_n;
    logic       running;
    logic [5:0] trial_bit;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign search_rst_n = reset_sync[1];

    // Search
    always_ff @(posedge clk or negedge search_rst_n)
        if (!search_rst_n) begin
            code      <= 6'b100000;
            trial_bit <= 6'b100000;
            running   <= 1'b0;
            done      <= 1'b0;
        end else if (running) begin
            code      <= (cmp ? code & ~trial_bit : code) | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            if (trial_bit[0]) begin
                running <= 1'b0;
                done    <= 1'b1;
            end
        end else if (!done) begin
            running <= 1'b1;
        end

    // Latch clock gate
    // Apart from reset, running changes only on the rising edge of clk, when ~clk
    // is already low, so the gate needs no enable latch and cannot glitch.
    assign latch_clk = running & ~clk;

    assign hold = ~done;

endmodule
