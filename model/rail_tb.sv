// ============================================================================
// rail_tb.sv -- drives the rail model as the rail bench does
// ============================================================================
//
// Plusargs, all optional but out:
//   +out=FILE          samples: time, vrail, vpump, pump_req
//   +vdd=V +ramp=S     supply ramp from 0 to vdd (0.1 us)
//   +enable=S          enable step (0.3 us); 0 holds en high from the start
//   +stop=S            end of the run (6.3 us)
//   +code=N            trim code (16)
//   +sample=S          sample interval (1 ns)
//   +params=FILE       read by the model

`timescale 1ns / 1ps

module rail_tb;

    real    supply, ramp, enable_time, stop, sample, vdd;
    integer code, file;
    string  path;
    logic   clk, en;
    logic [4:0] trim;
    real    vrail, vpump;
    logic   pump_req;

    bugle_rail_model dut (.vdd(vdd), .clk(clk), .en(en), .trim(trim),
                          .vrail(vrail), .vpump(vpump), .pump_req(pump_req));

    // ------------------------------------------------------------ settings
    initial begin
        supply      = 1.2;
        ramp        = 0.1e-6;
        enable_time = 0.3e-6;
        stop        = 6.3e-6;
        sample      = 1e-9;
        code        = 16;
        void'($value$plusargs("vdd=%f", supply));
        void'($value$plusargs("ramp=%f", ramp));
        void'($value$plusargs("enable=%f", enable_time));
        void'($value$plusargs("stop=%f", stop));
        void'($value$plusargs("sample=%f", sample));
        void'($value$plusargs("code=%d", code));
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "rail_tb: +out=FILE not given");
        if (code < 0 || code > 31)
            $fatal(1, "rail_tb: code %0d outside 0 to 31", code);
        trim = code[4:0];
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "rail_tb: cannot write %s", path);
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

    // ------------------------------------------------------------ enable
    initial begin
        en = 1'b0;
        #0.001;
        if (enable_time <= 0.0)
            en = 1'b1;
        else begin
            #(enable_time * 1e9 - 0.001);
            en = 1'b1;
        end
    end

    // ------------------------------------------------------------ samples
    initial begin
        #0.002;
        while ($realtime * 1e-9 < stop) begin
            $fdisplay(file, "%.4e %.6f %.6f %0d", $realtime * 1e-9, vrail, vpump, pump_req);
            #(sample * 1e9);
        end
        $fclose(file);
        $finish;
    end

endmodule
