// Jars real-number model
`timescale 1ns/1ps

module jars_rnm (
    input  logic clk,
    input  logic en,
    input  real  vdd,     // supply, V
    input  logic test,    // test mode, which switches on the test load
    input  real  iload,   // load current drawn from VREG, A
    output real  vpump,   // pumped rail, V
    output real  vreg,    // regulated output, V
    output logic pg
);

    // Every update below is exact for inputs held over one step, so the step only sets the time resolution
    localparam real STEP_NS = 1.0;
    localparam real PI = 3.141592653589793;
    localparam int COUNT = 27;

    // Names in the parameter file, in the order of the values below
    string names [COUNT] = '{
        "pump_loss_v", "pump_rout_ohm", "pump_soft_loss_v", "pump_soft_rout_ohm", "pump_medium_loss_v",
        "pump_medium_rout_ohm", "pump_medium_edges", "pump_full_edges", "pump_cres_f", "core_iq_a",
        "core_enable_v", "divider_ohm", "discharge_vpump_ohm", "discharge_vreg_ohm", "vref_v",
        "softstart_slope_v_s", "reg_wake_s", "reg_gain", "reg_offset_v", "reg_load_ohm",
        "loop_fc_hz", "pass_ron_ohm", "load_cap_f", "pg_rise_v", "pg_fall_v",
        "test_load_a", "pump_soft_tau_s"
    };
    real values [COUNT];
    bit [COUNT-1:0] found;

    real pump_loss_v, pump_rout_ohm, pump_soft_loss_v, pump_soft_rout_ohm, pump_medium_loss_v;
    real pump_medium_rout_ohm, pump_medium_edges, pump_full_edges, pump_cres_f, core_iq_a;
    real core_enable_v, divider_ohm, discharge_vpump_ohm, discharge_vreg_ohm, vref_v;
    real softstart_slope_v_s, reg_wake_s, reg_gain, reg_offset_v, reg_load_ohm;
    real loop_fc_hz, pass_ron_ohm, load_cap_f, pg_rise_v, pg_fall_v;
    real test_load_a, pump_soft_tau_s;

    real vrefss, core_time, last_edge, clock_period;
    int edges;
    bit enabled, edge_seen, core_on;

    // Store one parameter by name; names the model does not use are skipped
    function automatic void store(input string name, input real value);
        for (int index = 0; index < COUNT; index++)
            if (names[index] == name) begin
                values[index] = value;
                found[index] = 1'b1;
            end
    endfunction

    // Read the parameter file named by +jars_params
    task automatic read_parameters;
        string path, line, name, text, extra;
        integer file, fields, number;
        real value;

        if (!$value$plusargs("jars_params=%s", path))
            $fatal(1, "jars_rnm: no parameter file, give +jars_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "jars_rnm: cannot open the parameter file %s", path);

        found = '0;
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0 || name[0] == "#")
                continue;
            if (fields != 2 || $sscanf(text, "%f%s", value, extra) != 1 || value != value)
                $fatal(1, "jars_rnm: %s line %0d cannot be read: %s", path, number, line);
            store(name, value);
        end
        $fclose(file);

        for (int index = 0; index < COUNT; index++)
            if (!found[index])
                $fatal(1, "jars_rnm: %s has no value for %s", path, names[index]);
        pump_loss_v = values[0];
        pump_rout_ohm = values[1];
        pump_soft_loss_v = values[2];
        pump_soft_rout_ohm = values[3];
        pump_medium_loss_v = values[4];
        pump_medium_rout_ohm = values[5];
        pump_medium_edges = values[6];
        pump_full_edges = values[7];
        pump_cres_f = values[8];
        core_iq_a = values[9];
        core_enable_v = values[10];
        divider_ohm = values[11];
        discharge_vpump_ohm = values[12];
        discharge_vreg_ohm = values[13];
        vref_v = values[14];
        softstart_slope_v_s = values[15];
        reg_wake_s = values[16];
        reg_gain = values[17];
        reg_offset_v = values[18];
        reg_load_ohm = values[19];
        loop_fc_hz = values[20];
        pass_ron_ohm = values[21];
        load_cap_f = values[22];
        pg_rise_v = values[23];
        pg_fall_v = values[24];
        test_load_a = values[25];
        pump_soft_tau_s = values[26];

        // Refuse values that have no physical meaning
        if (pump_cres_f <= 0.0 || load_cap_f <= 0.0 || loop_fc_hz <= 0.0 || softstart_slope_v_s <= 0.0)
            $fatal(1, "jars_rnm: capacitances, the crossover and the soft start's slope must be positive");
        if (pump_rout_ohm < 0.0 || pump_soft_rout_ohm < 0.0 || pump_medium_rout_ohm < 0.0 || divider_ohm <= 0.0
            || pass_ron_ohm < 0.0 || discharge_vpump_ohm < 0.0 || discharge_vreg_ohm < 0.0 || reg_wake_s < 0.0
            || test_load_a < 0.0 || pump_soft_tau_s < 0.0)
            $fatal(1, "jars_rnm: resistances, currents and times must not be negative");
        if (pump_medium_edges < 0.0 || pump_full_edges < pump_medium_edges)
            $fatal(1, "jars_rnm: the drive steps must follow in order, soft, medium, full");
    endtask

    // Step a first-order state exactly toward its final value
    function automatic real settle(input real value, input real steady, input real tau, input real step);
        if (tau <= 0.0)
            return steady;
        return steady + (value - steady) * $exp(-step / tau);
    endfunction

    // Detect a running clock from its own edges, and count them from EN for the drive steps
    always @(posedge clk) begin
        if (edge_seen)
            clock_period = $realtime * 1.0e-9 - last_edge;
        last_edge = $realtime * 1.0e-9;
        edge_seen = 1'b1;
        if (en === 1'b1)
            edges++;
    end

    // Advance the pump, the regulator and power-good by one step
    task automatic advance(input real step);
        real now, resistance, loss, tau, target, ceiling, goal, next_vreg, pass_current, draw, load, reference;
        bit clocked, full_drive, medium_drive;

        now = $realtime * 1.0e-9;
        enabled = (en === 1'b1);
        if (!enabled)
            edges = 0;
        clocked = enabled && clock_period > 0.0 && now - last_edge < 1.5 * clock_period;
        full_drive = enabled && edges >= pump_full_edges;
        medium_drive = enabled && edges >= pump_medium_edges;
        load = iload + (test === 1'b1 ? test_load_a : 0.0);

        // Latch the core's enable once VPUMP is up and the pump is at full drive
        if (!enabled)
            core_on = 1'b0;
        else if (!core_on && full_drive && vpump >= core_enable_v) begin
            core_on = 1'b1;
            core_time = now;
        end

        // Ramp the reference at the soft start's slope, after the regulator's wake-up
        reference = core_on ? softstart_slope_v_s * (now - core_time - reg_wake_s) : 0.0;
        vrefss = reference < 0.0 ? 0.0 : (reference > vref_v ? vref_v : reference);

        // Follow the target at the loop's crossover, below VPUMP less the pass device's drop
        if (core_on) begin
            target = reg_gain * vrefss + reg_offset_v - reg_load_ohm * load;
            ceiling = vpump - load * pass_ron_ohm;
            goal = target < ceiling ? target : ceiling;
            next_vreg = settle(vreg, goal > 0.0 ? goal : 0.0, 1.0 / (2.0 * PI * loop_fc_hz), step);
            pass_current = load + (next_vreg > vreg ? (next_vreg - vreg) * load_cap_f / step : 0.0);
            draw = core_iq_a + pass_current;
        end else begin
            // Discharge through the load and the divider, and the discharge switch while EN is low
            resistance = enabled ? divider_ohm
                : divider_ohm * discharge_vreg_ohm / (divider_ohm + discharge_vreg_ohm);
            next_vreg = settle(vreg, -load * resistance, resistance * load_cap_f, step);
            draw = 0.0;
        end
        vreg = next_vreg > 0.0 ? next_vreg : 0.0;

        // Charge the reservoir from 2 VDD less the drive step's losses, or let the draw empty it
        if (!enabled)
            vpump = settle(vpump, 0.0, discharge_vpump_ohm * pump_cres_f, step);
        else if (clocked) begin
            if (full_drive) begin
                loss = pump_loss_v;
                resistance = pump_rout_ohm;
                tau = pump_rout_ohm * pump_cres_f;
            end else if (medium_drive) begin
                loss = pump_medium_loss_v;
                resistance = pump_medium_rout_ohm;
                tau = pump_medium_rout_ohm * pump_cres_f;
            end else begin
                loss = pump_soft_loss_v;
                resistance = pump_soft_rout_ohm;
                tau = pump_soft_tau_s;
            end
            vpump = settle(vpump, 2.0 * vdd - loss - draw * resistance, tau, step);
        end else
            vpump = vpump - draw * step / pump_cres_f;
        if (vpump < 0.0)
            vpump = 0.0;

        // Set power-good with hysteresis
        if (!enabled || vreg < pg_fall_v)
            pg = 1'b0;
        else if (vreg >= pg_rise_v)
            pg = 1'b1;
    endtask

    initial begin
        read_parameters();
        vpump = 0.0;
        vreg = 0.0;
        pg = 1'b0;
        vrefss = 0.0;
        core_time = 0.0;
        edges = 0;
        last_edge = 0.0;
        clock_period = 0.0;
        forever begin
            #(STEP_NS);
            advance(STEP_NS * 1.0e-9);
        end
    end

endmodule
