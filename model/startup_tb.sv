// ============================================================================
// startup_tb.sv -- power-up of the rail model under rail_ctrl
// ============================================================================

`timescale 1ns / 1ps

module startup_tb;

    real    supply = 1.2, ramp = 1.0e-6, stop = 7.0e-6, sample = 1e-9, vdd;
    integer file;
    string  path;
    logic   clk, rst_n;
    logic [4:0] trim;
    logic   pump_en, ready;
    real    vrail, vpump;
    logic   pump_req;
    logic   flag;

    assign flag = pump_en === 1'b1;

    rail_ctrl control (.clk(clk), .rst_n(rst_n), .en_in(1'b1), .trim_load(1'b0),
                       .trim_data(1'b0), .nv_code(5'd16), .nv_valid(1'b1),
                       .pump_req(pump_req), .trim(trim), .pump_en(pump_en), .ready(ready));

    bugle_rail_model dut (.vdd(vdd), .clk(clk), .en(pump_en), .trim(trim),
                          .vrail(vrail), .vpump(vpump), .pump_req(pump_req));

    // ------------------------------------------------------------ power-on reset
    // rst_n starts high so that its fall is an edge, as in the startup bench.
    initial begin
        rst_n = 1'b1;
        #20.5;
        rst_n = 1'b0;
        #(ramp * 1e9 + 0.5 - 20.5);
        rst_n = 1'b1;
    end

    `include "bench_drive.svh"

endmodule
