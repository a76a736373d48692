// ==============================================================================
// fa_sequencer_reset_tb.sv   unknown outputs around sequencer reset
// ==============================================================================

`timescale 1ns/1ps

module fa_sequencer_reset_tb;

  localparam real HALF_PERIOD = 6.25;

  logic       clk;
  logic       rst_n;
  logic       test_en;
  logic [7:0] test_code;
  logic [7:0] code;
  logic       reset;
  logic       track;
  logic       frame;
  int         unknown_outputs;
  int         checks;
  int         seed;

  fa_sequencer dut (.*);

  task automatic check_outputs();
    logic [10:0] outputs;
    outputs = {frame, track, reset, code};
    foreach (outputs[i])
      if ($isunknown(outputs[i])) unknown_outputs++;
    checks++;
  endtask

  initial begin
    unknown_outputs = 0;
    checks          = 0;
    seed            = 20241;
    clk             = 1'bx;
    rst_n           = 1'bx;
    test_en         = 1'bx;
    test_code       = 8'bx;

    // Reset without a clock
    #1 rst_n = 1'b0;
    #5 check_outputs();

    // Reset with a running clock
    clk = 1'b0;
    repeat (4) begin
      #HALF_PERIOD clk = 1'b1;
      #HALF_PERIOD clk = 1'b0;
    end
    check_outputs();

    // Release with random inputs, three windows
    test_en   = $urandom(seed) % 2;
    test_code = $urandom % 256;
    rst_n     = 1'b1;
    repeat (48) begin
      #HALF_PERIOD clk = 1'b1;
      #HALF_PERIOD clk = 1'b0;
      check_outputs();
      test_en   = $urandom % 2;
      test_code = $urandom % 256;
    end

    // Reset again mid-window, clock stopped
    #3 rst_n = 1'b0;
    #1 check_outputs();

    if (checks != 51) $fatal(1, "only %0d of 51 checks ran", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
