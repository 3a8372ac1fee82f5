// ============================================================================
// startup_tb.sv -- power-up of the rail model under rail_ctrl
// ============================================================================

`timescale 1ns / 1ps

module startup_tb;

    real    supply, ramp, stop, sample, vdd;
    integer file;
    string  path;
    logic   clk, rst_n;
    logic [4:0] trim;
    logic   pump_en, ready;
    real    vrail, vpump;
    logic   pump_req;

    rail_ctrl control (.clk(clk), .rst_n(rst_n), .en_in(1'b1), .trim_load(1'b0),
                       .trim_data(1'b0), .nv_code(5'd16), .nv_valid(1'b1),
                       .pump_req(pump_req), .trim(trim), .pump_en(pump_en), .ready(ready));

    bugle_rail_model dut (.vdd(vdd), .clk(clk), .en(pump_en), .trim(trim),
                          .vrail(vrail), .vpump(vpump), .pump_req(pump_req));

    // ------------------------------------------------------------ settings
    initial begin
        supply = 1.2;
        ramp   = 1.0e-6;
        stop   = 7.0e-6;
        sample = 1e-9;
        void'($value$plusargs("vdd=%f", supply));
        void'($value$plusargs("ramp=%f", ramp));
        void'($value$plusargs("stop=%f", stop));
        void'($value$plusargs("sample=%f", sample));
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "startup_tb: +out=FILE not given");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "startup_tb: cannot write %s", path);
    end

    // ------------------------------------------------------------ supply ramp
    initial begin
        vdd = 0.0;
        #0.001;
        while ($realtime * 1e-9 < ramp) begin
            vdd = supply * $realtime * 1e-9 / ramp;
            #1;
        end
        vdd = supply;
    end

    // ------------------------------------------------------------ power-on reset
    // rst_n starts high so that its fall is an edge, as in the startup bench.
    initial begin
        rst_n = 1'b1;
        #20.5;
        rst_n = 1'b0;
        #(ramp * 1e9 + 0.5 - 20.5);
        rst_n = 1'b1;
    end

    // ------------------------------------------------------------ 25 MHz clock, first edge at 10 ns
    initial begin
        clk = 1'b0;
        #10.5;
        forever begin
            clk = 1'b1;
            #20;
            clk = 1'b0;
            #20;
        end
    end

    // ------------------------------------------------------------ samples
    initial begin
        #0.002;
        while ($realtime * 1e-9 < stop) begin
            $fdisplay(file, "%.4e %.6f %.6f %0d", $realtime * 1e-9, vrail, vpump,
                     pump_en === 1'b1);
            #(sample * 1e9);
        end
        $fclose(file);
        $finish;
    end

endmodule
