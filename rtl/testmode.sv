// Jars test mode

module testmode (
    input  logic       clk,
    input  logic       test,
    input  logic       en,
    input  logic       pg,
    input  logic [9:0] win_lo,
    input  logic [9:0] win_hi,
    output logic       done,
    output logic       pass,
    output logic       scan_out
);

    localparam logic [9:0] COUNT_MAX = 10'd1023;

    logic       arm_n;
    logic [1:0] en_sync;
    logic [1:0] pg_sync;
    logic       running;
    logic       pg_seen;
    logic       finish;
    logic [9:0] count;
    logic [9:0] shift;

    // EN low or TEST low clears everything at once; release follows the clock through EN's synchroniser
    assign arm_n   = en & test;
    assign running = en_sync[1];
    assign pg_seen = pg_sync[1];
    assign finish  = !done && (pg_seen || count == COUNT_MAX);

    // EN synchroniser
    always_ff @(posedge clk or negedge arm_n) begin
        if (!arm_n) en_sync <= 2'b00;
        else        en_sync <= {en_sync[0], 1'b1};
    end

    // PG synchroniser, the same depth as EN's so that both edges wait alike
    always_ff @(posedge clk or negedge running) begin
        if (!running) pg_sync <= 2'b00;
        else          pg_sync <= {pg_sync[0], pg};
    end

    // Count clocks from the synchronised EN until the synchronised PG or saturation
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            count <= '0;
            done  <= 1'b0;
            pass  <= 1'b0;
        end else if (finish) begin
            done <= 1'b1;
            pass <= pg_seen && count >= win_lo && count <= win_hi;
        end else if (!done) begin
            count <= count + 10'd1;
        end
    end

    // Shift the count out MSB first, one bit a clock, once DONE rises
    always_ff @(posedge clk or negedge running) begin
        if (!running)    shift <= '0;
        else if (finish) shift <= count;
        else             shift <= {shift[8:0], 1'b0};
    end

    assign scan_out = shift[9];

endmodule
