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

    real    supply = 1.2, ramp = 0.1e-6, stop = 6.3e-6, sample = 1e-9;
    real    enable_time = 0.3e-6, vdd;
    integer code = 16, file;
    string  path;
    logic   clk, en;
    logic [4:0] trim;
    real    vrail, vpump;
    logic   pump_req;
    logic   flag;

    assign flag = pump_req;

    bugle_rail_model dut (.vdd(vdd), .clk(clk), .en(en), .trim(trim),
                          .vrail(vrail), .vpump(vpump), .pump_req(pump_req));

    // ------------------------------------------------------------ settings
    initial begin
        void'($value$plusargs("enable=%f", enable_time));
        void'($value$plusargs("code=%d", code));
        if (code < 0 || code > 31)
            $fatal(1, "rail_tb: code %0d outside 0 to 31", code);
        trim = code[4:0];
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

    `include "bench_drive.svh"

endmodule
