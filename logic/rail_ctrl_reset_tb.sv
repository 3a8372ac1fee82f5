// ============================================================================
// rail_ctrl_reset_tb.sv -- known outputs of rail_ctrl through resets
// ============================================================================

`timescale 1ns/1ps

module rail_ctrl_reset_tb;

  localparam int  SEED   = 25;

  logic       rst_n;
  logic       en_in;
  logic       trim_load;
  logic       trim_data;
  logic [4:0] nv_code;
  logic       nv_valid;

  `include "rail_ctrl_harness.svh"

  int         unknowns = 0;
  int         points   = 0;
  int         seed     = SEED;

  // ---------------------------------------------------------------- checks
  // Reduce with xor: Icarus 13 gives $isunknown of a concatenation as 1.
  task automatic sample(input string where);
    points++;
    if ((^{trim, pump_en, ready}) === 1'bx) begin
      unknowns++;
      $display("UNKNOWN %0t ns, %s: trim %b, pump_en %b, ready %b",
               $time / 1000.0, where, trim, pump_en, ready);
    end
  endtask

  task automatic cycles(input int count, input string where);
    repeat (count) begin
      @(posedge clk);
      #2;
      sample(where);
    end
  endtask

  task automatic random_inputs;
    en_in     = $urandom(seed) % 4 != 0;
    trim_load = $urandom(seed) % 3 == 0;
    trim_data = $urandom(seed);
    nv_code   = $urandom(seed);
    nv_valid  = $urandom(seed);
  endtask

  // Assert reset with the inputs unknown, and sample through and after it.
  task automatic reset_cycle(input string where);
    #5;
    rst_n = 1'b0;
    {en_in, trim_load, trim_data, nv_code, nv_valid} = 'x;
    #1 sample({where, ", reset asserted"});
    cycles(2, {where, ", in reset"});
    random_inputs();
    cycles(1, {where, ", in reset"});
    rst_n = 1'b1;
    cycles(8, {where, ", after release"});
  endtask

  // ---------------------------------------------------------------- stimulus
  initial begin
    reset_cycle("power-up");

    en_in = 1'b1;
    cycles(300, "running");
    reset_cycle("while running");

    en_in     = 1'b1;
    trim_load = 1'b1;
    cycles(3, "serial load");
    reset_cycle("mid serial load");

    for (int round = 0; round < 8; round++) begin
      for (int step = 0; step < 40; step++) begin
        random_inputs();
        cycles(1, "random inputs");
      end
      reset_cycle($sformatf("random round %0d", round));
    end

    $display("logic.reset_points %0d", points);
    $display("logic.unknowns = %0d", unknowns);
    $finish;
  end

  // ---------------------------------------------------------------- watchdog
  initial begin
    #1ms;
    $display("watchdog: reset test did not finish");
    $fatal(1);
  end

endmodule
