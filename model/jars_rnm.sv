// Jars real-number model
`timescale 1ns/1ps

module jars_rnm (
    input  logic clk,
    input  logic en,
    input  real  vdd,     // supply, V
    input  real  iload,   // load current drawn from VREG, A
    output real  vpump,   // pumped rail, V
    output real  vreg,    // regulated output, V
    output logic pg
);

    // Every update below is exact for inputs held over one step, so the step only sets the time resolution
    localparam real STEP_NS = 1.0;
    localparam real PI = 3.141592653589793;
    localparam int COUNT = 20;

    // Names in the parameter file, in the order of the values below
    string names [COUNT] = '{
        "pump_loss_v", "pump_rout_ohm", "pump_soft_rout_ohm", "pump_full_delay_s", "pump_cres_f",
        "core_iq_a", "core_enable_v", "divider_ohm", "discharge_vpump_ohm", "discharge_vreg_ohm",
        "vref_v", "softstart_tau_s", "reg_gain", "reg_offset_v", "reg_load_ohm",
        "loop_fc_hz", "pass_ron_ohm", "load_cap_f", "pg_rise_v", "pg_fall_v"
    };
    real values [COUNT];
    bit [COUNT-1:0] found;

    real pump_loss_v, pump_rout_ohm, pump_soft_rout_ohm, pump_full_delay_s, pump_cres_f;
    real core_iq_a, core_enable_v, divider_ohm, discharge_vpump_ohm, discharge_vreg_ohm;
    real vref_v, softstart_tau_s, reg_gain, reg_offset_v, reg_load_ohm;
    real loop_fc_hz, pass_ron_ohm, load_cap_f, pg_rise_v, pg_fall_v;

    real vrefss, en_time, last_edge, clock_period;
    bit enabled, was_enabled, edge_seen, core_on;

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
        pump_soft_rout_ohm = values[2];
        pump_full_delay_s = values[3];
        pump_cres_f = values[4];
        core_iq_a = values[5];
        core_enable_v = values[6];
        divider_ohm = values[7];
        discharge_vpump_ohm = values[8];
        discharge_vreg_ohm = values[9];
        vref_v = values[10];
        softstart_tau_s = values[11];
        reg_gain = values[12];
        reg_offset_v = values[13];
        reg_load_ohm = values[14];
        loop_fc_hz = values[15];
        pass_ron_ohm = values[16];
        load_cap_f = values[17];
        pg_rise_v = values[18];
        pg_fall_v = values[19];

        // Refuse values that have no physical meaning
        if (pump_cres_f <= 0.0 || load_cap_f <= 0.0 || loop_fc_hz <= 0.0)
            $fatal(1, "jars_rnm: capacitances and the crossover must be positive");
        if (pump_rout_ohm < 0.0 || pump_soft_rout_ohm < 0.0 || divider_ohm <= 0.0 || pass_ron_ohm < 0.0
            || discharge_vpump_ohm < 0.0 || discharge_vreg_ohm < 0.0 || softstart_tau_s < 0.0
            || pump_full_delay_s < 0.0)
            $fatal(1, "jars_rnm: resistances and times must not be negative");
    endtask

    // Step a first-order state exactly toward its final value
    function automatic real settle(input real value, input real steady, input real tau, input real step);
        if (tau <= 0.0)
            return steady;
        return steady + (value - steady) * $exp(-step / tau);
    endfunction

    // Detect a running clock from its own edges
    always @(posedge clk) begin
        if (edge_seen)
            clock_period = $realtime * 1.0e-9 - last_edge;
        last_edge = $realtime * 1.0e-9;
        edge_seen = 1'b1;
    end

    // Advance the pump, the regulator and power-good by one step
    task automatic advance(input real step);
        real now, resistance, target, ceiling, goal, next_vreg, pass_current, draw;
        bit clocked, full_drive;

        now = $realtime * 1.0e-9;
        enabled = (en === 1'b1);
        if (enabled && !was_enabled)
            en_time = now;
        was_enabled = enabled;
        clocked = enabled && clock_period > 0.0 && now - last_edge < 1.5 * clock_period;
        full_drive = enabled && now - en_time >= pump_full_delay_s;

        // Latch the core's enable once VPUMP is up and the pump is at full drive
        if (!enabled)
            core_on = 1'b0;
        else if (full_drive && vpump >= core_enable_v)
            core_on = 1'b1;

        // Ramp the reference with the soft start's RC
        vrefss = core_on ? settle(vrefss, vref_v, softstart_tau_s, step) : 0.0;

        // Follow the target at the loop's crossover, below VPUMP less the pass device's drop
        if (core_on) begin
            target = reg_gain * vrefss + reg_offset_v - reg_load_ohm * iload;
            ceiling = vpump - iload * pass_ron_ohm;
            goal = target < ceiling ? target : ceiling;
            next_vreg = settle(vreg, goal > 0.0 ? goal : 0.0, 1.0 / (2.0 * PI * loop_fc_hz), step);
            pass_current = iload + (next_vreg > vreg ? (next_vreg - vreg) * load_cap_f / step : 0.0);
            draw = core_iq_a + pass_current;
        end else begin
            // Discharge through the load and the divider, and the discharge switch while EN is low
            resistance = enabled ? divider_ohm
                : divider_ohm * discharge_vreg_ohm / (divider_ohm + discharge_vreg_ohm);
            next_vreg = settle(vreg, -iload * resistance, resistance * load_cap_f, step);
            draw = 0.0;
        end
        vreg = next_vreg > 0.0 ? next_vreg : 0.0;

        // Charge the reservoir from 2 VDD less the losses, or let the draw empty it
        if (!enabled)
            vpump = settle(vpump, 0.0, discharge_vpump_ohm * pump_cres_f, step);
        else if (clocked) begin
            resistance = full_drive ? pump_rout_ohm : pump_soft_rout_ohm;
            vpump = settle(vpump, 2.0 * vdd - pump_loss_v - draw * resistance, resistance * pump_cres_f, step);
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
        en_time = 0.0;
        last_edge = 0.0;
        clock_period = 0.0;
        forever begin
            #(STEP_NS);
            advance(STEP_NS * 1.0e-9);
        end
    end

endmodule
