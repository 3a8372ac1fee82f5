// ============================================================================
// bugle_rail_model.sv -- real-number model of the whole rail
// ============================================================================
//
// Fixed time step. Each clock edge starts a half period: the comparator
// samples vfb at the edge and shows its decision DECISION_DELAY later; the
// branch of that half (A after a rising edge, B after a falling one)
// transfers from PHASE_DELAY after the edge for TRANSFER_WIDTH if the
// decision and en were high then; the two branches' windows may overlap.
// A transferring branch is a source of vdd (1 + g1 + g2 + g3) behind the
// stage resistances scaled by the transfer share of the half, so that both
// branches firing every half give the pump's continuous characteristic.
// The pi filter, the photocurrent, the precharge diode and the divider are
// integrated between steps.
//
// +params=FILE overrides any parameter below: one "NAME value" a line.

`timescale 1ns / 1ps

module bugle_rail_model #(
    // ------------------------------------------------------------ pump, per stage
    // Defaults: the tt fit of signoff sim model --corner tt, 2026-12-25;
    // both branches share them. Resistances act with both branches firing.
    parameter real STAGE1_GAIN          = 1.165,      // volts added per volt of vdd
    parameter real STAGE2_GAIN          = 0.905,
    parameter real OUTPUT_GAIN          = -0.051,     // PGI output stage: a small loss
    parameter real STAGE1_RESISTANCE    = 2016.0,     // ohm
    parameter real STAGE2_RESISTANCE    = 1475.0,
    parameter real OUTPUT_RESISTANCE    = 2219.0,
    parameter real STAGE1_BOTTOM        = 0.144,      // bottom-plate to stage capacitance
    parameter real STAGE2_BOTTOM        = 0.166,
    parameter real STAGE_CAPACITANCE    = 8.9e-12,    // farad, each stage of a branch
    // ------------------------------------------------------------ clock path
    parameter real CLOCK_PERIOD         = 40e-9,      // bench clock, not fitted
    parameter real PHASE_DELAY          = 8.74e-9,    // clock edge to transfer start
    parameter real TRANSFER_WIDTH       = 18.09e-9,
    parameter real DRIVER_CURRENT       = 15e-6,      // drivers and comparator, not fitted
    // ------------------------------------------------------------ comparator
    parameter real REFERENCE            = 0.8,
    parameter real OFFSET               = -1.00e-3,   // mean threshold at the tap less vref
    parameter real HYSTERESIS           = 0.19e-3,    // rising less falling threshold
    parameter real DECISION_DELAY       = 4.32e-9,    // clock edge to pump_req
    // ------------------------------------------------------------ divider
    parameter real DIVIDER_RATIO        = 0.33332,    // vfb / vrail at code 16
    parameter real DIVIDER_STEP         = 1.401e-3,   // ratio fall per code
    parameter real DIVIDER_RESISTANCE   = 850e3,
    // ------------------------------------------------------------ filter and load
    parameter real RESERVOIR            = 80.55e-12,
    parameter real FILTER_RESISTANCE    = 1482.0,
    parameter real OUTPUT_CAPACITANCE   = 161.1e-12,
    parameter real LOAD_CURRENT         = 50e-6,
    parameter real LOAD_CAPACITANCE     = 0.5e-12,
    parameter real PRECHARGE_DROP       = 0.73,       // vdd less the pin where it conducts
    parameter real PRECHARGE_RESISTANCE = 2000.0,     // its slope beyond that, not fitted
    // ------------------------------------------------------------ integration
    parameter real TIME_STEP            = 0.25e-9
) (
    input  real        vdd,
    input  logic       clk,
    input  logic       en,
    input  logic [4:0] trim,
    output real        vrail,
    output real        vpump,
    output logic       pump_req
);

    // ------------------------------------------------------------ working values
    real stage1_gain, stage2_gain, output_gain;
    real stage1_resistance, stage2_resistance, output_resistance;
    real stage1_bottom, stage2_bottom, stage_capacitance;
    real clock_period, phase_delay, transfer_width, driver_current;
    real reference, offset, hysteresis, decision_delay;
    real divider_ratio, divider_step, divider_resistance;
    real reservoir, filter_resistance, output_capacitance;
    real load_current, load_capacitance, precharge_drop, precharge_resistance, time_step;

    real feedback, supply_current, pump_current, precharge_current, filter_current;
    real open_voltage, transfer_resistance;
    real edge_time, now;
    real window_start [2];
    logic sampled, decided, last_clock;
    logic firing [2];
    logic opened [2];

    initial begin
        stage1_gain          = STAGE1_GAIN;
        stage2_gain          = STAGE2_GAIN;
        output_gain          = OUTPUT_GAIN;
        stage1_resistance    = STAGE1_RESISTANCE;
        stage2_resistance    = STAGE2_RESISTANCE;
        output_resistance    = OUTPUT_RESISTANCE;
        stage1_bottom        = STAGE1_BOTTOM;
        stage2_bottom        = STAGE2_BOTTOM;
        stage_capacitance    = STAGE_CAPACITANCE;
        clock_period         = CLOCK_PERIOD;
        phase_delay          = PHASE_DELAY;
        transfer_width       = TRANSFER_WIDTH;
        driver_current       = DRIVER_CURRENT;
        reference            = REFERENCE;
        offset               = OFFSET;
        hysteresis           = HYSTERESIS;
        decision_delay       = DECISION_DELAY;
        divider_ratio        = DIVIDER_RATIO;
        divider_step         = DIVIDER_STEP;
        divider_resistance   = DIVIDER_RESISTANCE;
        reservoir            = RESERVOIR;
        filter_resistance    = FILTER_RESISTANCE;
        output_capacitance   = OUTPUT_CAPACITANCE;
        load_current         = LOAD_CURRENT;
        load_capacitance     = LOAD_CAPACITANCE;
        precharge_drop       = PRECHARGE_DROP;
        precharge_resistance = PRECHARGE_RESISTANCE;
        time_step            = TIME_STEP;
        read_parameters();
    end

    // ------------------------------------------------------------ parameter file
    task automatic read_parameters;
        string path, name;
        real   value;
        integer file, count;
        if (!$value$plusargs("params=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bugle_rail_model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2)
                set_parameter(name, value);
            else if (count > 0 || !$feof(file))
                $fatal(1, "bugle_rail_model: unreadable line in %s", path);
        end
        $fclose(file);
    endtask

    task automatic set_parameter(input string name, input real value);
        if (name == "STAGE1_GAIN")          stage1_gain          = value;
        else if (name == "STAGE2_GAIN")          stage2_gain          = value;
        else if (name == "OUTPUT_GAIN")          output_gain          = value;
        else if (name == "STAGE1_RESISTANCE")    stage1_resistance    = value;
        else if (name == "STAGE2_RESISTANCE")    stage2_resistance    = value;
        else if (name == "OUTPUT_RESISTANCE")    output_resistance    = value;
        else if (name == "STAGE1_BOTTOM")        stage1_bottom        = value;
        else if (name == "STAGE2_BOTTOM")        stage2_bottom        = value;
        else if (name == "STAGE_CAPACITANCE")    stage_capacitance    = value;
        else if (name == "CLOCK_PERIOD")         clock_period         = value;
        else if (name == "PHASE_DELAY")          phase_delay          = value;
        else if (name == "TRANSFER_WIDTH")       transfer_width       = value;
        else if (name == "DRIVER_CURRENT")       driver_current       = value;
        else if (name == "REFERENCE")            reference            = value;
        else if (name == "OFFSET")               offset               = value;
        else if (name == "HYSTERESIS")           hysteresis           = value;
        else if (name == "DECISION_DELAY")       decision_delay       = value;
        else if (name == "DIVIDER_RATIO")        divider_ratio        = value;
        else if (name == "DIVIDER_STEP")         divider_step         = value;
        else if (name == "DIVIDER_RESISTANCE")   divider_resistance   = value;
        else if (name == "RESERVOIR")            reservoir            = value;
        else if (name == "FILTER_RESISTANCE")    filter_resistance    = value;
        else if (name == "OUTPUT_CAPACITANCE")   output_capacitance   = value;
        else if (name == "LOAD_CURRENT")         load_current         = value;
        else if (name == "LOAD_CAPACITANCE")     load_capacitance     = value;
        else if (name == "PRECHARGE_DROP")       precharge_drop       = value;
        else if (name == "PRECHARGE_RESISTANCE") precharge_resistance = value;
        else if (name == "TIME_STEP")            time_step            = value;
        else $fatal(1, "bugle_rail_model: unknown parameter %s", name);
    endtask

    // ------------------------------------------------------------ divider
    function automatic real tap_ratio(input logic [4:0] code);
        return divider_ratio - divider_step * ($itor(code) - 16.0);
    endfunction

    // ------------------------------------------------------------ pump
    // Per step, the branch charges vpump with the exact exponential of its
    // own time constant: a plain Euler step would ring at small resistance.
    function automatic real transfer(input real source, input real level, input real resistance,
                                     input real capacitance, input real step);
        return (source - level) * (1.0 - $exp(-step / (resistance * capacitance)))
               * capacitance / step;
    endfunction

    // ------------------------------------------------------------ time loop
    initial begin
        vrail          = 0.0;
        vpump          = 0.0;
        pump_req       = 1'b0;
        sampled        = 1'b0;
        decided        = 1'b1;
        last_clock     = 1'b0;
        edge_time      = -1.0;
        supply_current = 0.0;
        for (int branch = 0; branch < 2; branch++) begin
            window_start[branch] = -1.0;
            firing[branch]       = 1'b0;
            opened[branch]       = 1'b0;
        end
        #0;
        forever begin
            now = $realtime * 1e-9;
            feedback = vrail * tap_ratio(trim);

            // clock edge: sample now, decide later; rising edges start branch A
            if (clk !== last_clock) begin
                last_clock = clk;
                edge_time  = now;
                sampled    = (feedback < reference + offset
                                         + (pump_req ? 0.5 : -0.5) * hysteresis);
                decided    = 1'b0;
                window_start[clk ? 0 : 1] = now + phase_delay;
                opened[clk ? 0 : 1]       = 1'b0;
            end
            if (!decided && now >= edge_time + decision_delay) begin
                pump_req = sampled;
                decided  = 1'b1;
            end

            // transfer windows; the gating latch takes pump_req as a window opens
            open_voltage        = vdd * (1.0 + stage1_gain + stage2_gain + output_gain);
            transfer_resistance = (stage1_resistance + stage2_resistance + output_resistance)
                                  * transfer_width / (0.5 * clock_period);
            pump_current   = 0.0;
            supply_current = driver_current;
            for (int branch = 0; branch < 2; branch++) begin
                if (window_start[branch] >= 0.0 && now >= window_start[branch]
                        && now < window_start[branch] + transfer_width) begin
                    if (!opened[branch]) begin
                        firing[branch] = pump_req && en;
                        opened[branch] = 1'b1;
                    end
                end else
                    firing[branch] = 1'b0;
                if (firing[branch]) begin
                    pump_current   = pump_current + transfer(open_voltage, vpump,
                                                             transfer_resistance, reservoir,
                                                             time_step);
                    // bottom plates of both stages, charged once a transfer
                    supply_current = supply_current + (stage1_bottom + stage2_bottom)
                                     * stage_capacitance * vdd / transfer_width;
                end
            end
            // each of three levels passes the pumped charge
            supply_current = supply_current + 3.0 * pump_current;

            filter_current = (vpump - vrail) / filter_resistance;
            precharge_current = vdd - precharge_drop - vrail;
            precharge_current = (precharge_current > 0.0) ? precharge_current / precharge_resistance
                                                          : 0.0;
            vpump = vpump + time_step * (pump_current - filter_current) / reservoir;
            vrail = vrail + time_step
                            * (filter_current + precharge_current - load_current
                               - vrail / divider_resistance)
                            / (output_capacitance + load_capacitance);
            #(time_step * 1e9);
        end
    end

endmodule
