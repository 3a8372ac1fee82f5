// ============================================================================
// rail_ctrl_harness.svh -- rail_ctrl on the real-number model
// ============================================================================
// Included in a testbench module after it declares rst_n and the inputs
// en_in, trim_load, trim_data, nv_code and nv_valid.

  localparam real PERIOD = 40.0;

  logic       clk = 1'b0;
  logic       pump_req;
  logic [4:0] trim;
  logic       pump_en;
  logic       ready;
  real        vdd = 1.2;
  real        vrail;
  real        vpump;

  always #(PERIOD / 2) clk = ~clk;

  rail_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .en_in     (en_in),
    .trim_load (trim_load),
    .trim_data (trim_data),
    .nv_code   (nv_code),
    .nv_valid  (nv_valid),
    .pump_req  (pump_req),
    .trim      (trim),
    .pump_en   (pump_en),
    .ready     (ready)
  );

  bugle_rail_model model (
    .vdd      (vdd),
    .clk      (clk),
    .en       (pump_en),
    .trim     (trim),
    .vrail    (vrail),
    .vpump    (vpump),
    .pump_req (pump_req)
  );
