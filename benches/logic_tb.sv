// Test-mode logic around the real-number model

`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 100.0;
    localparam int COUNT_MAX = 1023;
    localparam int SCAN_BITS = 10;
    localparam int SCAN_TAIL = 4;

    // The bench's own PG rises 40 ns after a rising edge, and the model's must land
    // at least 5 ns from every edge, because RTL simulation shows no metastability
    // and an edge on the clock would make the expected count a race.
    localparam real PG_PHASE = 40.0;
    localparam real PG_GUARD = 5.0;
    real model_pg_phases[3] = '{25.0, 50.0, 75.0};

    // Gaps with EN low, in clock cycles
    localparam int SETTLE_CYCLES = 200;
    localparam int PULSE_CYCLES = 20;
    localparam int GAP_CYCLES = 20;

    // Windows sit round the model's count at typical
    localparam int WINDOW_COUNT = 94;
    localparam real HEAVY_LOAD = 5.0e-3;

    logic       clk = 1'b0;
    logic       test = 1'b1;
    logic       en = 1'b0;
    logic       pg_bench = 1'b0;
    logic       use_model_pg = 1'b1;
    logic [9:0] win_lo = 10'd0;
    logic [9:0] win_hi = 10'd1023;
    real        vdd = 1.8;
    real        iload = 0.0;

    real        vpump;
    real        vreg;
    logic       pg_model;
    logic       pg;
    logic       done;
    logic       pass;
    logic       scan_out;

    int  failures = 0;
    int  edges = 0;
    real last_rise = 0.0;
    real en_time = 0.0;
    real pg_delay = 0.0;
    int  en_edge = 0;
    int  pg_edge = -1;
    real pg_phase = 0.0;
    int  model_pg_rises = 0;
    bit  idle_expected = 1'b0;
    string idle_miss = "";

    assign pg = use_model_pg ? pg_model : pg_bench;

    jars_rnm model (
        .clk(clk), .en(en), .test(test), .vdd(vdd), .iload(iload),
        .vpump(vpump), .vreg(vreg), .pg(pg_model)
    );

    testmode dut (
        .clk(clk), .test(test), .en(en), .pg(pg), .win_lo(win_lo), .win_hi(win_hi),
        .done(done), .pass(pass), .scan_out(scan_out)
    );

    // 10 MHz clock, rising edges at 50 ns + n x 100 ns
    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) begin
        edges++;
        last_rise = $realtime;
    end

    function automatic void check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endfunction

    // Note the first rising edge after PG and where in the cycle PG rose
    always @(posedge pg) begin
        if (en && pg_edge < 0) begin
            pg_edge = edges + 1;
            pg_phase = $realtime - last_rise;
            pg_delay = $realtime - en_time;
            check(pg_phase >= PG_GUARD && pg_phase <= PERIOD - PG_GUARD,
                  $sformatf("PG rose %0.3f ns after a rising edge, inside the %0.1f ns guard", pg_phase, PG_GUARD));
        end
    end

    always @(posedge pg_model) model_pg_rises++;

    function automatic bit outputs_low();
        return done === 1'b0 && pass === 1'b0 && scan_out === 1'b0;
    endfunction

    // Keep the first output that leaves low while the logic must be idle, glitches included
    always @(done, pass, scan_out) begin
        if (idle_expected && idle_miss == "" && !outputs_low())
            idle_miss = $sformatf("DONE %b PASS %b SCAN_OUT %b at %0.1f ns", done, pass, scan_out, $realtime);
    end

    // Hold the outputs low for a number of cycles
    task automatic idle_for(input string label, input int cycles);
        idle_miss = "";
        idle_expected = 1'b1;
        repeat (cycles) begin
            @(negedge clk);
            if (idle_miss == "" && !outputs_low())
                idle_miss = $sformatf("DONE %b PASS %b SCAN_OUT %b at %0.1f ns", done, pass, scan_out, $realtime);
        end
        idle_expected = 1'b0;
        check(idle_miss == "", {label, ": ", idle_miss});
    endtask

    // Drop EN, check that the outputs clear at once, and hold EN low
    task automatic disable_for(input int cycles);
        en = 1'b0;
        pg_bench = 1'b0;
        #1;
        check(outputs_low(), $sformatf("outputs DONE %b PASS %b SCAN_OUT %b 1 ns after EN fell", done, pass, scan_out));
        idle_for("EN low", cycles);
    endtask

    // Raise EN at a phase after a rising edge
    task automatic enable_at(input real phase);
        @(posedge clk);
        #(phase);
        check(pg === 1'b0, $sformatf("PG is %b as EN rises", pg));
        pg_edge = -1;
        en = 1'b1;
        en_time = $realtime;
        en_edge = edges + 1;
    endtask

    // Drive the bench's PG so that the count ends at target
    task automatic drive_pg(input int target);
        wait (edges == en_edge + target - 1);
        #(PG_PHASE);
        pg_bench = 1'b1;
    endtask

    // Follow one run from EN to the end of the scan and check DONE, PASS and the count exactly
    task automatic follow(input string label);
        int         done_edge;
        int         offset;
        int         expected_count;
        bit         expected_pass;
        bit         pg_counted;
        int         scan_index;
        logic [9:0] scanned;
        string      early;
        string      late;
        string      passing;
        string      tail;

        scanned = 'x;
        scan_index = -1;
        early = "";
        late = "";
        passing = "";
        tail = "";
        forever begin
            @(negedge clk);

            // DONE follows PG by two edges, or saturation by one
            done_edge = en_edge + COUNT_MAX + 2;
            if (pg_edge >= 0 && pg_edge + 2 < done_edge) done_edge = pg_edge + 2;
            offset = edges - done_edge;

            // Read the count from the edge where DONE rose, one bit a cycle, then expect SCAN_OUT low
            if (scan_index < 0 && done === 1'b1)
                scan_index = 0;
            if (scan_index >= 0 && scan_index < SCAN_BITS)
                scanned[SCAN_BITS - 1 - scan_index] = scan_out;
            else if (scan_index >= SCAN_BITS && tail == "" && scan_out !== 1'b0)
                tail = $sformatf("SCAN_OUT %b, %0d cycles after the last bit", scan_out, scan_index - SCAN_BITS + 1);
            if (scan_index >= 0)
                scan_index++;

            // Keep the first miss of each check against the edge where DONE is due
            if (offset < 0) begin
                if (early == "" && !outputs_low())
                    early = $sformatf("DONE %b PASS %b SCAN_OUT %b, %0d cycles before DONE is due",
                                      done, pass, scan_out, -offset);
            end else begin
                if (offset == 0) begin
                    pg_counted = pg_edge >= 0 && pg_edge - en_edge <= COUNT_MAX;
                    expected_count = pg_counted ? pg_edge - en_edge : COUNT_MAX;
                    expected_pass = pg_counted && win_lo <= expected_count && expected_count <= win_hi;
                end
                if (late == "" && done !== 1'b1)
                    late = $sformatf("DONE %b, %0d cycles after it is due", done, offset);
                if (passing == "" && pass !== expected_pass)
                    passing = $sformatf("PASS %b, expected %b, %0d cycles after DONE is due", pass, expected_pass, offset);
            end

            // Stop once the scan and its tail are read, or well after they were due
            if (offset >= SCAN_BITS + SCAN_TAIL - 1
                && (scan_index >= SCAN_BITS + SCAN_TAIL || offset >= 2 * (SCAN_BITS + SCAN_TAIL)))
                break;
        end

        check(early == "", {label, ": ", early});
        check(late == "", {label, ": ", late});
        check(passing == "", {label, ": ", passing});
        check(scanned === 10'(expected_count), $sformatf("%s: scanned count %0d, expected %0d", label, scanned, expected_count));
        check(tail == "", {label, ": ", tail});

        if (pg_edge >= 0)
            $display("  %s: count %0d of %0d expected, PASS %b in window %0d to %0d, PG %0.3f ns after rising edge %0d, EN before edge %0d",
                     label, scanned, expected_count, pass, win_lo, win_hi, pg_phase, pg_edge, en_edge);
        else
            $display("  %s: count %0d of %0d expected, PASS %b in window %0d to %0d, no PG",
                     label, scanned, expected_count, pass, win_lo, win_hi);
    endtask

    // Place EN so that the model's PG, measured pg_delay after EN, rises at a phase after a rising edge.
    // EN itself is kept 1 ns clear of the edges, which moves PG by 1 ns at most.
    function automatic real en_phase_for(input real phase);
        real shift;
        shift = phase - (pg_delay - PERIOD * $floor(pg_delay / PERIOD));
        if (shift < 0.0) shift += PERIOD;
        if (shift < 1.0) shift = 1.0;
        if (shift > PERIOD - 1.0) shift = PERIOD - 1.0;
        return shift;
    endfunction

    // Start up around the model, whose PG must rise or must not
    task automatic model_run(input string label, input real phase, input bit pg_expected);
        enable_at(phase);
        follow(label);
        if (pg_expected)
            check(pg_edge >= 0, $sformatf("%s: the model's PG never rose", label));
        else
            check(pg_edge < 0, $sformatf("%s: the model's PG rose", label));
    endtask

    // Start up with the bench's PG, at target or never
    task automatic bench_run(input string label, input real phase, input int target);
        enable_at(phase);
        fork
            if (target >= 0) drive_pg(target);
            follow(label);
        join
    endtask

    // Set the pass window
    task automatic window(input int low, input int high);
        win_lo = 10'(low);
        win_hi = 10'(high);
    endtask

    // Stop at a bound on simulated time, which only a hung wait reaches
    initial begin
        #3_000_000;
        $display("logic_tb: stopped at 3 ms of simulated time");
        $fatal(1);
    end

    initial begin : cases
        int rises;
        real phase;

        // Clear the power-up state with EN low
        $display("logic_tb: power-up with EN low");
        repeat (SETTLE_CYCLES) @(posedge clk);
        check(outputs_low(), $sformatf("outputs DONE %b PASS %b SCAN_OUT %b after power-up", done, pass, scan_out));

        // Measure the model's delay from EN to PG, then start with PG early, mid and late in the cycle
        $display("logic_tb: start-up around the model, EN at 30 ns after a rising edge");
        model_run("start-up, EN at 30 ns", 30.0, 1'b1);
        $display("logic_tb: the model's PG follows EN by %0.3f ns", pg_delay);
        foreach (model_pg_phases[i]) begin
            phase = en_phase_for(model_pg_phases[i]);
            disable_for(SETTLE_CYCLES);
            $display("logic_tb: start-up with PG due %0.1f ns after a rising edge, EN at %0.3f ns", model_pg_phases[i], phase);
            model_run($sformatf("start-up, PG due at %0.1f ns", model_pg_phases[i]), phase, 1'b1);
        end

        // Re-enable after EN low for exactly 2 us, with PG due mid-cycle
        phase = en_phase_for(model_pg_phases[1]);
        $display("logic_tb: re-enable after 2 us with EN low, EN at %0.3f ns", phase);
        @(posedge clk);
        #(phase);
        disable_for(PULSE_CYCLES);
        model_run("re-enable", phase, 1'b1);
        disable_for(SETTLE_CYCLES);

        // Windows round the bench's own PG
        $display("logic_tb: pass windows, the bench's PG at count %0d", WINDOW_COUNT);
        use_model_pg = 1'b0;
        window(WINDOW_COUNT - 5, WINDOW_COUNT + 5);
        bench_run("window inside", 30.0, WINDOW_COUNT);
        disable_for(GAP_CYCLES);
        window(WINDOW_COUNT, WINDOW_COUNT + 5);
        bench_run("window low at the count", 30.0, WINDOW_COUNT);
        disable_for(GAP_CYCLES);
        window(WINDOW_COUNT - 5, WINDOW_COUNT);
        bench_run("window high at the count", 30.0, WINDOW_COUNT);
        disable_for(GAP_CYCLES);
        window(WINDOW_COUNT, WINDOW_COUNT);
        bench_run("window of the count alone", 30.0, WINDOW_COUNT);
        disable_for(GAP_CYCLES);
        window(WINDOW_COUNT + 1, WINDOW_COUNT + 5);
        bench_run("window low one above", 30.0, WINDOW_COUNT);
        disable_for(GAP_CYCLES);
        window(WINDOW_COUNT - 5, WINDOW_COUNT - 1);
        bench_run("window high one below", 30.0, WINDOW_COUNT);
        disable_for(GAP_CYCLES);

        // Saturation with no PG, from the model under a load that it can't carry
        $display("logic_tb: saturation, the model at 5 mA so that its PG never rises");
        use_model_pg = 1'b1;
        window(0, 1023);
        iload = HEAVY_LOAD;
        disable_for(SETTLE_CYCLES);
        model_run("model at 5 mA", 30.0, 1'b0);
        iload = 0.0;
        disable_for(SETTLE_CYCLES);

        // PG near saturation from the bench
        $display("logic_tb: PG at counts 1022, 1023 and 1024, %0.1f ns after a rising edge", PG_PHASE);
        use_model_pg = 1'b0;
        bench_run("PG at 1022", 30.0, 1022);
        disable_for(GAP_CYCLES);
        bench_run("PG at 1023", 30.0, 1023);
        disable_for(GAP_CYCLES);
        bench_run("PG at 1024", 30.0, 1024);
        disable_for(GAP_CYCLES);

        // TEST low through a whole start-up, long enough to saturate
        $display("logic_tb: TEST low through a start-up around the model");
        use_model_pg = 1'b1;
        test = 1'b0;
        rises = model_pg_rises;
        enable_at(30.0);
        idle_for("TEST low", COUNT_MAX + 2 * SCAN_BITS);
        check(model_pg_rises > rises, "TEST low: the model's PG never rose");
        $display("  TEST low: %0d cycles checked, %0d rising edges of the model's PG",
                 COUNT_MAX + 2 * SCAN_BITS, model_pg_rises - rises);
        disable_for(GAP_CYCLES);
        test = 1'b1;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
