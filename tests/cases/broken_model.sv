// ============================================================================
// broken_model.sv -- unparsable model source for the runner test
// ============================================================================

module bugle_rail_model (input real vdd, input logic clk
endmodule
