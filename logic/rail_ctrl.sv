// ============================================================================
// rail_ctrl.sv -- enable, trim register and ready of the rail
// ============================================================================

`timescale 1ns/1ps

module rail_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en_in,
  input  logic       trim_load,
  input  logic       trim_data,
  input  logic [4:0] nv_code,
  input  logic       nv_valid,
  input  logic       pump_req,
  output logic [4:0] trim,
  output logic       pump_en,
  output logic       ready
);

  localparam logic [4:0] CODE_NOMINAL = 5'd16;

  // ---------------------------------------------------------------- reset release
  logic [1:0] reset_chain;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_chain <= 2'b00;
    else        reset_chain <= {reset_chain[0], 1'b1};

  assign reset_n = reset_chain[1];

  // ---------------------------------------------------------------- synchronisers
  logic [1:0] enable_chain;
  logic [1:0] request_chain;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable_chain  <= 2'b00;
      request_chain <= 2'b11;
    end else begin
      enable_chain  <= {enable_chain[0], en_in};
      request_chain <= {request_chain[0], pump_req};
    end

  // ---------------------------------------------------------------- serial load
  logic [4:0] shift;
  logic       load_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      shift     <= 5'd0;
      load_last <= 1'b0;
    end else begin
      load_last <= trim_load;
      if (trim_load) shift <= {shift[3:0], trim_data};
    end

  // ---------------------------------------------------------------- trim register
  // Take the store's word only with nv_valid: codes 0 and 31 are legal trim
  // results at the ends of the span, so no word can mark an empty store.
  logic reloaded;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trim     <= CODE_NOMINAL;
      reloaded <= 1'b0;
    end else if (!reloaded) begin
      trim     <= nv_valid ? nv_code : CODE_NOMINAL;
      reloaded <= 1'b1;
    end else if (load_last && !trim_load) begin
      trim     <= shift;
    end

  // ---------------------------------------------------------------- enable and ready
  // Count regulation only from requests sampled after pump_en rose: the
  // request chain still holds two samples from before it.
  logic [1:0] enabled_for;
  logic       enable_next;

  assign enable_next = enable_chain[1] && reloaded;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pump_en     <= 1'b0;
      enabled_for <= 2'b00;
      ready       <= 1'b0;
    end else begin
      pump_en     <= enable_next;
      enabled_for <= pump_en ? {enabled_for[0], 1'b1} : 2'b00;
      if (!enable_next)
        ready <= 1'b0;
      else if (enabled_for[1] && !request_chain[1])
        ready <= 1'b1;
    end

endmodule
