// ==============================================================================
// fa_sequencer.sv   slot counter and phases of the FA window
// ==============================================================================

module fa_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic [7:0] test_code,
  output logic [7:0] code,
  output logic       reset,
  output logic       track,
  output logic       frame
);

  localparam logic [3:0] LAST_SLOT = 4'd15;

  logic [1:0] reset_sync;
  logic       released;
  logic [3:0] slot;
  logic [3:0] next_slot;
  logic       test_mode;
  logic [7:0] test_hold;
  logic [7:0] next_code;

  // ----------------------------------------------------------------------------
  // Reset release
  // ----------------------------------------------------------------------------

  // Asserts with rst_n, releases two clock edges later
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign released = reset_sync[1];

  // ----------------------------------------------------------------------------
  // Next slot decode
  // ----------------------------------------------------------------------------

  assign next_slot = slot + 4'd1;

  // Slot k + 1 takes tap k
  always_comb
    if (next_slot == 4'd0 || next_slot == LAST_SLOT) next_code = 8'd0;
    else if (test_mode)                              next_code = test_hold;
    else next_code = fa_table_pkg::COEFFICIENTS[8*slot +: 8];

  // ----------------------------------------------------------------------------
  // Slot counter, test capture and outputs
  // ----------------------------------------------------------------------------

  // The outputs are decoded from next_slot, so they and the counter change on
  // the same edge. The reset state stands in for slot 0, so the first window
  // after release starts at slot 1 and uses the table.
  always_ff @(posedge clk or negedge released)
    if (!released) begin
      slot      <= 4'd0;
      test_mode <= 1'b0;
      test_hold <= 8'd0;
      code      <= 8'd0;
      reset     <= 1'b1;
      track     <= 1'b0;
      frame     <= 1'b0;
    end else begin
      slot  <= next_slot;
      code  <= next_code;
      reset <= next_slot == 4'd0;
      track <= next_slot == LAST_SLOT;
      frame <= next_slot == 4'd0;
      if (slot == LAST_SLOT) begin
        test_mode <= test_en;
        test_hold <= test_code;
      end
    end

endmodule
