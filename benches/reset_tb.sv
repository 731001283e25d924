// Test-mode reset from power-up

`timescale 1ns/1ps

`define UNKNOWN_FLOPS(dut) \
    force dut.en_sync = 'x; force dut.pg_sync = 'x; force dut.count = 'x; \
    force dut.done = 'x; force dut.pass = 'x; force dut.shift = 'x;

`define RELEASE_FLOPS(dut) \
    release dut.en_sync; release dut.pg_sync; release dut.count; \
    release dut.done; release dut.pass; release dut.shift;

module reset_tb;

    localparam int HOLD_CYCLES = 4;
    localparam int CASES = 3;

    logic             clk = 1'b0;
    logic [CASES-1:0] done;
    logic [CASES-1:0] pass;
    logic [CASES-1:0] scan_out;

    int unknown = 0;

    // One copy for each input state, its inputs tied from time 0
    testmode armed (
        .clk(clk), .test(1'b1), .en(1'b0), .pg(1'b0), .win_lo(10'd0), .win_hi(10'd1023),
        .done(done[0]), .pass(pass[0]), .scan_out(scan_out[0])
    );

    testmode idle (
        .clk(clk), .test(1'b0), .en(1'b0), .pg(1'b0), .win_lo(10'd0), .win_hi(10'd1023),
        .done(done[1]), .pass(pass[1]), .scan_out(scan_out[1])
    );

    testmode idle_enabled (
        .clk(clk), .test(1'b0), .en(1'b1), .pg(1'b1), .win_lo(10'd0), .win_hi(10'd1023),
        .done(done[2]), .pass(pass[2]), .scan_out(scan_out[2])
    );

    always #50 clk = ~clk;

    // Count one output if it is X or Z
    task automatic check(input string label, input string output_name, input logic value);
        if ($isunknown(value)) begin
            unknown++;
            $display("UNKNOWN: %s, %s is %b after %0d clocks", label, output_name, value, HOLD_CYCLES);
        end
    endtask

    initial begin
        string labels [CASES];

        labels[0] = "TEST high, EN low";
        labels[1] = "TEST low, EN low";
        labels[2] = "TEST low, EN and PG high";

        // Set every flop unknown after time 0, so that the clear must come through the clock and
        // EN's synchroniser and not from the X-to-0 step that Icarus gives the tied inputs at time 0
        #1;
        `UNKNOWN_FLOPS(armed)
        `UNKNOWN_FLOPS(idle)
        `UNKNOWN_FLOPS(idle_enabled)
        #1;
        `RELEASE_FLOPS(armed)
        `RELEASE_FLOPS(idle)
        `RELEASE_FLOPS(idle_enabled)
        $display("reset_tb: at power-up DONE %b PASS %b SCAN_OUT %b", done, pass, scan_out);

        // Hold for a few clocks, then sample mid-cycle
        $display("reset_tb: %0d clocks from power-up", HOLD_CYCLES);
        repeat (HOLD_CYCLES) @(posedge clk);
        @(negedge clk);

        for (int index = 0; index < CASES; index++) begin
            check(labels[index], "DONE", done[index]);
            check(labels[index], "PASS", pass[index]);
            check(labels[index], "SCAN_OUT", scan_out[index]);
            $display("  %s: DONE %b PASS %b SCAN_OUT %b", labels[index], done[index], pass[index], scan_out[index]);
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
