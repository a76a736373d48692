// ==============================================================================
// fa_sequencer_cosim.sv   sequencer with vector ports for d_cosim
// ==============================================================================

`timescale 1ns/1ps

// din  = {test_code[7:0], test_en, rst_n, clk}
// dout = {frame, track, reset, code[7:0]}
module fa_sequencer_cosim (
  input  logic [10:0] din,
  output logic [10:0] dout
);

  fa_sequencer sequencer (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .test_en   (din[2]),
    .test_code (din[10:3]),
    .code      (dout[7:0]),
    .reset     (dout[8]),
    .track     (dout[9]),
    .frame     (dout[10])
  );

endmodule
