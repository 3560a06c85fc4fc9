`timescale 1ns / 1ps

// One packed vector per direction fixes the bit order that d_cosim sees, since
// vlnggen (the Verilator route) reorders separate ports.
module trim_fsm_cosim (
    input  wire [2:0] digital_in,
    output wire [8:0] digital_out
);

    trim_fsm fsm (
        .clk      (digital_in[2]),
        .rst_n    (digital_in[1]),
        .cmp      (digital_in[0]),
        .code     (digital_out[8:3]),
        .latch_clk(digital_out[2]),
        .hold     (digital_out[1]),
        .done     (digital_out[0])
    );

endmodule
