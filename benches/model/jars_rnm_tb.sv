// Real-number model testbench
`timescale 1ns/1ps

module jars_rnm_tb;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic test = 1'b0;
    integer test_level;
    real vdd, iload, vpump, vreg;
    logic pg;
    real period_ns, enable_ns, stop_ns, sample_ns;
    string wave_path;
    integer wave;

    jars_rnm dut (
        .clk(clk), .en(en), .test(test), .vdd(vdd), .iload(iload),
        .vpump(vpump), .vreg(vreg), .pg(pg)
    );

    // Report the power-good edge
    always @(posedge pg)
        $display("pg_rise_ns = %.3f", $realtime);

    initial begin
        // Read the run's conditions
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("iload=%f", iload)
            || !$value$plusargs("period_ns=%f", period_ns) || !$value$plusargs("enable_ns=%f", enable_ns)
            || !$value$plusargs("stop_ns=%f", stop_ns) || !$value$plusargs("sample_ns=%f", sample_ns)
            || !$value$plusargs("wave=%s", wave_path))
            $fatal(1, "jars_rnm_tb: give +vdd +iload +period_ns +enable_ns +stop_ns +sample_ns +wave");
        if ($value$plusargs("test=%d", test_level))
            test = test_level != 0;
        if (period_ns <= 0.0 || sample_ns <= 0.0)
            $fatal(1, "jars_rnm_tb: the clock period and the sample step must be positive");
        wave = $fopen(wave_path, "w");
        if (wave == 0)
            $fatal(1, "jars_rnm_tb: cannot write %s", wave_path);
        $fdisplay(wave, "time,vpump,vreg,pg");

        // Drive the clock from time zero and EN at its time
        fork
            forever #(period_ns / 2.0) clk = ~clk;
            #(enable_ns) en = 1'b1;
        join_none

        // Sample the outputs until the stop time
        #(sample_ns);
        while ($realtime <= stop_ns) begin
            $fdisplay(wave, "%.6e,%.6f,%.6f,%0d", $realtime * 1.0e-9, vpump, vreg, pg);
            #(sample_ns);
        end
        $fclose(wave);
        $display("done_ns = %.3f", $realtime);
        $finish;
    end

endmodule
