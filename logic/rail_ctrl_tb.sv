// ============================================================================
// rail_ctrl_tb.sv -- self-checking bench of rail_ctrl on the model
// ============================================================================

`timescale 1ns/1ps

module rail_ctrl_tb;

  localparam int  WAIT_CYCLES = 1000;

  logic       rst_n;
  logic       en_in     = 1'b0;
  logic       trim_load = 1'b0;
  logic       trim_data = 1'b0;
  logic [4:0] nv_code   = 5'd0;
  logic       nv_valid  = 1'b0;

  `include "rail_ctrl_harness.svh"

  int         failures  = 0;
  int         checks    = 0;
  logic [4:0] expected  = 5'd16;
  int         cycle     = 0;
  int         request_low_at = -1;

  always @(posedge clk) cycle <= cycle + 1;

  // ---------------------------------------------------------------- checks
  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %0t ns: %s (trim %0d, pump_en %b, ready %b, vrail %.3f V)",
               $time / 1000.0, what, trim, pump_en, ready, vrail);
    end
  endtask

  function automatic logic near_setpoint(input real band);
    real setpoint;
    setpoint = 2.40 + 0.01 * (real'(trim) - 16.0);
    return vrail > setpoint - band && vrail < setpoint + band;
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  function automatic logic level(input string name);
    return name == "ready" ? ready : pump_en;
  endfunction

  task automatic wait_high(input string name, input string what);
    int waited = 0;
    while (level(name) !== 1'b1 && waited < WAIT_CYCLES) begin
      cycles(1);
      waited++;
    end
    check(level(name) === 1'b1, what);
  endtask

  // ---------------------------------------------------------------- monitors
  // The pump may run only on the code that the reload or the serial load set.
  always @(posedge pump_en or trim) begin
    #1;
    if (pump_en === 1'b1)
      check(trim === expected, $sformatf("pump runs on code %0d, expected %0d", trim, expected));
  end

  always @(posedge ready)
    check(pump_en === 1'b1, "ready without pump_en");

  always @(posedge clk)
    if (pump_en === 1'b1 && pump_req === 1'b0 && request_low_at < 0)
      request_low_at = cycle;

  // ---------------------------------------------------------------- stimulus
  task automatic reset_with(input logic [4:0] code, input logic valid);
    nv_code  = code;
    nv_valid = valid;
    #7 rst_n = 1'b0;
    #1;
    check(pump_en === 1'b0 && ready === 1'b0, "outputs low in reset");
    check(trim === 5'd16, "trim 16 in reset");
    cycles(3);
    rst_n = 1'b1;
    expected = valid ? code : 5'd16;
    cycles(4);
    check(trim === expected, $sformatf("reload gives %0d", expected));
    check(pump_en === 1'b0, "pump_en waits for the reload");
    if (en_in === 1'b1) begin
      cycles(1);
      check(pump_en === 1'b1, "pump_en on the fifth edge after release");
    end
  endtask

  task automatic serial_load(input logic [4:0] code);
    logic [4:0] held;
    held = trim;
    trim_load = 1'b1;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trim_data = code[bit_index];
      cycles(1);
      check(trim === held, "trim holds while shifting");
    end
    trim_load = 1'b0;
    trim_data = 1'b1;
    expected  = code;
    cycles(2);
    check(trim === code, $sformatf("serial load gives %0d", code));
  endtask

  task automatic enable_until_ready(input string when);
    request_low_at = -1;
    if (en_in !== 1'b1) begin
      en_in = 1'b1;
      cycles(2);
      check(pump_en === 1'b0, {"pump_en waits for the synchroniser, ", when});
      cycles(1);
      check(pump_en === 1'b1, {"pump_en on the third edge, ", when});
    end
    wait_high("pump_en", {"pump_en rises, ", when});
    wait_high("ready", {"ready rises, ", when});
    check(request_low_at >= 0, {"ready follows a low request, ", when});
    check(vrail > 2.40 + 0.01 * (real'(trim) - 16.0) - 0.05, {"rail near setpoint at ready, ", when});
  endtask

  task automatic switch_off(input string when);
    en_in = 1'b0;
    cycles(2);
    check(pump_en === 1'b1, {"pump_en waits for the synchroniser, ", when});
    cycles(1);
    check(pump_en === 1'b0, {"pump_en falls, ", when});
    check(ready === 1'b0, {"ready falls, ", when});
  endtask

  initial begin
    // Unprogrammed store
    reset_with(5'd9, 1'b0);
    check(pump_en === 1'b0 && ready === 1'b0, "idle after reset");
    enable_until_ready("first start");

    // Serial load at test; the data pin idles high outside a load
    serial_load(5'd22);
    cycles(200);
    check(ready === 1'b1, "ready holds through a serial load");
    check(near_setpoint(0.02), "rail follows code 22");

    // Enable toggled mid-run
    switch_off("mid-run");
    cycles(50);
    check(ready === 1'b0, "ready stays low while disabled");
    enable_until_ready("after mid-run toggle");

    // Reset after trim, enable held high
    reset_with(5'd22, 1'b1);
    enable_until_ready("after reset with code 22");

    // Store code other than 16 and 21
    switch_off("before reset");
    reset_with(5'd7, 1'b1);
    enable_until_ready("after reset with code 7");
    cycles(200);
    check(near_setpoint(0.02), "rail follows code 7");

    // Unprogrammed store after a trimmed run
    switch_off("before unprogrammed reset");
    reset_with(5'd7, 1'b0);
    enable_until_ready("after reset with unprogrammed store");

    $display("logic.checks_run %0d", checks);
    $display("logic.failures = %0d", failures);
    $finish;
  end

  // ---------------------------------------------------------------- watchdog
  initial begin
    #1ms;
    $display("watchdog: bench did not finish");
    $fatal(1);
  end

endmodule
