// ==============================================================================
// fa_model_sweep_tb.sv   0.1 to 40 MHz sweep of the channel model
// ==============================================================================
// Prints one line for each held sample:
//   sample WINDOW FREQUENCY_HZ PHASE VALUE_V
// Window 0 warms up, windows 1 and 2 have zero input, and then every
// frequency has a cosine and a sine window of AMPLITUDE, both referred to the
// start of their own window.

`timescale 1ns/1ps

module fa_model_sweep_tb;

  localparam real HALF_PERIOD = 6.25;
  localparam real STEP        = 0.25;
  localparam real AMPLITUDE   = 0.1;            // V, differential peak
  localparam real GRID        = 312.5e3;        // Hz
  localparam int  GRID_POINTS = 128;            // to 40 MHz
  localparam int  ZERO_WINDOWS = 2;
  localparam real PI          = 3.14159265358979323846;

  logic       clk;
  logic       rst_n;
  logic [7:0] code;
  logic       reset;
  logic       track;
  logic       frame;
  logic       frame_out;
  real        vin_p;
  real        vin_n;
  real        outp;
  real        outn;

  real frequencies [$];
  int  window;
  int  windows;
  real window_start;

  // ----------------------------------------------------------------------------
  // Sequencer and model
  // ----------------------------------------------------------------------------

  fa_sequencer sequencer (
    .clk, .rst_n, .test_en(1'b0), .test_code(8'd0),
    .code, .reset, .track, .frame
  );

  fa_channel_model #(.STEP_NS(STEP)) channel (
    .clk, .code, .reset, .track, .frame, .vin_p, .vin_n,
    .outp, .outn, .frame_out
  );

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  function automatic real frequency_of(input int index);
    return frequencies[(index - 1 - ZERO_WINDOWS) / 2];
  endfunction

  function automatic bit cosine_of(input int index);
    return ((index - 1 - ZERO_WINDOWS) % 2) == 0;
  endfunction

  function automatic real stimulus(input int index, input real time_ns);
    real phase;
    if (index <= ZERO_WINDOWS || index >= windows) return 0.0;
    phase = 2.0 * PI * frequency_of(index) * (time_ns - window_start) * 1.0e-9;
    return cosine_of(index) ? AMPLITUDE * $cos(phase) : AMPLITUDE * $sin(phase);
  endfunction

  // value for the middle of the coming step
  initial begin
    vin_p = 0.0;
    vin_n = 0.0;
    forever begin
      vin_p =  stimulus(window, $realtime + STEP / 2.0) / 2.0;
      vin_n = -vin_p;
      #STEP;
    end
  end

  // A window starts as frame rises, in the reset slot.
  always @(posedge frame_out) begin
    window++;
    window_start = $realtime;
  end

  // The sample of window w is held on frame's falling edge in window w + 1.
  always @(negedge frame_out) begin
    if (window - 1 >= 1 && window - 1 <= ZERO_WINDOWS)
      $display("sample %0d 0 zero %.9e", window - 1, outp - outn);
    else if (window - 1 > ZERO_WINDOWS)
      $display("sample %0d %.1f %s %.9e", window - 1, frequency_of(window - 1),
               cosine_of(window - 1) ? "cos" : "sin", outp - outn);
    if (window == windows) $finish(0);
  end

  // ----------------------------------------------------------------------------
  // Clock and reset
  // ----------------------------------------------------------------------------

  initial begin
    frequencies.push_back(100.0e3);
    for (int k = 1; k <= GRID_POINTS; k++) frequencies.push_back(k * GRID);
    windows      = 1 + ZERO_WINDOWS + 2 * frequencies.size();
    $display("amplitude %.6e", AMPLITUDE);
    window       = -1;
    window_start = 0.0;

    clk   = 1'b0;
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
  end

  always #HALF_PERIOD clk = ~clk;

endmodule
