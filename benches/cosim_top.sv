// Test mode for co-simulation

`timescale 1ns / 1ps

module cosim_top (
    input  logic [23:0] bits_in,
    output logic [2:0]  bits_out
);

    logic       clk;
    logic       test;
    logic       en;
    logic       pg;
    logic [9:0] win_lo;
    logic [9:0] win_hi;
    logic       done;
    logic       pass;
    logic       scan_out;

    // Unpack in the order of the d_cosim vectors, most significant first
    assign {clk, test, en, pg, win_lo, win_hi} = bits_in;
    assign bits_out = {done, pass, scan_out};

    testmode logic_under_test (
        .clk, .test, .en, .pg, .win_lo, .win_hi, .done, .pass, .scan_out
    );

endmodule
