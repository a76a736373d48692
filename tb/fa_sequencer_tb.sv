// ==============================================================================
// fa_sequencer_tb.sv   self-checking sequencer bench around the model
// ==============================================================================

`timescale 1ns/1ps

module fa_sequencer_tb;

  localparam real HALF_PERIOD = 6.25;
  localparam real PERIOD      = 2.0 * HALF_PERIOD;
  localparam real STEP        = 0.25;
  localparam real PI          = 3.14159265358979323846;

  localparam int  SLOTS         = 16;
  localparam int  LAST_SLOT     = 15;
  localparam int  RELEASE_EDGES = 2;
  localparam int  WINDOWS       = 64;

  localparam real LEVEL          = 0.2;         // V, differential DC and tone peak
  localparam real TONE_FREQUENCY = 312.5e3;     // Hz

  // finite gain costs about 2 % at tt, switched charge returns up to about 1 %
  localparam real TOLERANCE = 0.03;             // of LEVEL times the window's DC gain

  // window plan
  localparam int  TONE_FIRST     = 4;
  localparam int  TONE_LAST      = 19;
  localparam int  IGNORED_WINDOW = 20;
  localparam int  ARMED_WINDOW   = 22;
  localparam int  TEST_WINDOW    = 23;
  localparam int  PULSE_WINDOW   = 24;
  localparam int  RESET_WINDOW   = 25;
  localparam int  LAST_WINDOW    = 28;
  localparam int  RESET_SLOT     = 6;
  localparam real RESET_DELAY    = 3.3;         // ns after the slot's rising edge
  localparam real RESET_LENGTH   = 211.9;       // ns
  localparam real FIRST_RELEASE  = 101.3;       // ns
  localparam logic [7:0] TEST_CODE  = 8'h5A;
  localparam logic [7:0] OTHER_CODE = 8'hC3;

  localparam int  KIND_ZERO     = 0;
  localparam int  KIND_POSITIVE = 1;
  localparam int  KIND_NEGATIVE = 2;
  localparam int  KIND_TONE     = 3;

  localparam int  GROUP_TABLE   = 0;
  localparam int  GROUP_PHASES  = 1;
  localparam int  GROUP_TEST    = 2;
  localparam int  GROUP_ANALOG  = 3;
  localparam int  GROUP_RELEASE = 4;
  localparam int  GROUP_KNOWN   = 5;
  localparam int  GROUPS        = 6;

  localparam int  PRINTED_FAILURES = 40;

  logic       clk;
  logic       rst_n;
  logic       test_en;
  logic [7:0] test_code;
  logic [7:0] code;
  logic       reset;
  logic       track;
  logic       frame;
  logic       frame_out;
  real        vin_p;
  real        vin_n;
  real        outp;
  real        outn;

  // ----------------------------------------------------------------------------
  // Sequencer and model
  // ----------------------------------------------------------------------------

  fa_sequencer sequencer (
    .clk, .rst_n, .test_en, .test_code,
    .code, .reset, .track, .frame
  );

  fa_channel_model #(.STEP_NS(STEP)) channel (
    .clk, .code, .reset, .track, .frame, .vin_p, .vin_n,
    .outp, .outn, .frame_out
  );

  // ----------------------------------------------------------------------------
  // Check counters
  // ----------------------------------------------------------------------------

  int checks   [GROUPS];
  int failed   [GROUPS];
  int failures;

  function automatic string group_name(input int group);
    if (group == GROUP_TABLE)   return "table";
    if (group == GROUP_PHASES)  return "phases";
    if (group == GROUP_TEST)    return "test_pin";
    if (group == GROUP_ANALOG)  return "held_samples";
    if (group == GROUP_RELEASE) return "release";
    if (group == GROUP_KNOWN)   return "known_outputs";
    return "run";
  endfunction

  task automatic check(input int group, input bit passed, input string message);
    checks[group]++;
    if (!passed) begin
      failed[group]++;
      failures++;
      if (failures <= PRINTED_FAILURES)
        $display("FAIL %0.3f ns %s: %s", $realtime, group_name(group), message);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Table and branch gains
  // ----------------------------------------------------------------------------

  function automatic logic [7:0] tap(input int index);
    return fa_table_pkg::COEFFICIENTS >> (8 * index);
  endfunction

  // g = 1 / (C_f (R_s + (1 + R_s G_clear(code)) (Z_vg + 1 / G(code)))), in 1/s
  function automatic real branch_gain(input logic [7:0] value);
    real conductance;
    real clear;
    conductance = 0.0;
    clear       = 0.0;
    for (int b = 0; b < 8; b++)
      if (value[b]) conductance += channel.g_bit[b];
      else          clear       += channel.g_clear[b];
    if (conductance <= 0.0) return 0.0;
    return 1.0 / (channel.c_f * (channel.r_source
                                 + (1.0 + channel.r_source * clear) * (channel.z_vg + 1.0 / conductance)));
  endfunction

  // ----------------------------------------------------------------------------
  // Window plan
  // ----------------------------------------------------------------------------

  function automatic int kind_of(input int window);
    if (window == 1 || window == 2 || window == 21 || window == 23 ||
        window == PULSE_WINDOW || window == 27)                    return KIND_POSITIVE;
    if (window == 3 || window == 26)                              return KIND_NEGATIVE;
    if (window >= TONE_FIRST && window <= TONE_LAST)              return KIND_TONE;
    return KIND_ZERO;
  endfunction

  function automatic string kind_name(input int kind);
    if (kind == KIND_POSITIVE) return "dc+";
    if (kind == KIND_NEGATIVE) return "dc-";
    if (kind == KIND_TONE)     return "tone";
    return "zero";
  endfunction

  function automatic logic [7:0] planned_code(input int window, input int slot);
    if (slot < 1 || slot > 14) return 8'd0;
    if (window == TEST_WINDOW) return TEST_CODE;
    return tap(slot - 1);
  endfunction

  // differential input, time in ns
  function automatic real stimulus(input int window, input real time_ns);
    int kind;
    kind = kind_of(window);
    if (kind == KIND_POSITIVE) return LEVEL;
    if (kind == KIND_NEGATIVE) return -LEVEL;
    if (kind == KIND_TONE)     return LEVEL * $sin(2.0 * PI * TONE_FREQUENCY * time_ns * 1.0e-9);
    return 0.0;
  endfunction

  // integral of the input over [start, stop] ns, in V s
  function automatic real stimulus_integral(input int window, input real start, input real stop);
    real omega;
    int  kind;
    kind = kind_of(window);
    if (kind == KIND_TONE) begin
      omega = 2.0 * PI * TONE_FREQUENCY;
      return LEVEL / omega * ($cos(omega * start * 1.0e-9) - $cos(omega * stop * 1.0e-9));
    end
    return stimulus(window, start) * (stop - start) * 1.0e-9;
  endfunction

  // ----------------------------------------------------------------------------
  // Reference slot counter
  // ----------------------------------------------------------------------------
  // The sequencer leaves reset on the second rising edge after rst_n rises.
  // That reset state stands in for slot 0 of the first window, with frame low,
  // and the next edge starts slot 1.

  bit  started;
  bit  released;
  int  release_edges;
  int  slot;
  int  window;
  bit  first_window;
  int  stimulus_window;

  real window_start   [WINDOWS];
  bit  window_aborted [WINDOWS];
  bit  window_sampled [WINDOWS];

  always @(negedge rst_n) begin
    started  = 1;
    released = 0;
    release_edges = 0;
    slot = 0;
    if (window >= 0) window_aborted[window] = 1;
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1 && started && !released) begin
      release_edges++;
      if (release_edges == RELEASE_EDGES) begin
        released     = 1;
        first_window = 1;
        slot         = 0;
        window++;
        window_start[window] = $realtime;
      end
    end else if (released) begin
      if (slot == LAST_SLOT) begin
        first_window = 0;
        window++;
        window_start[window] = $realtime;
      end
      slot = (slot + 1) % SLOTS;
    end
  end

  // ----------------------------------------------------------------------------
  // Expected sequencer outputs
  // ----------------------------------------------------------------------------

  logic [7:0] expected_code;
  logic       expected_reset;
  logic       expected_track;
  logic       expected_frame;
  logic [7:0] previous_code;
  bit         previous_known;

  task automatic expect_outputs();
    if (!released || (first_window && slot == 0)) begin
      expected_code  = 8'd0;
      expected_reset = 1'b1;
      expected_track = 1'b0;
      expected_frame = 1'b0;
    end else begin
      expected_code  = planned_code(window, slot);
      expected_reset = slot == 0;
      expected_track = slot == LAST_SLOT;
      expected_frame = slot == 0;
    end
  endtask

  function automatic int code_group(input int window);
    if (released && window >= IGNORED_WINDOW && window <= PULSE_WINDOW + 1) return GROUP_TEST;
    return GROUP_TABLE;
  endfunction

  // ----------------------------------------------------------------------------
  // Checks after each rising edge
  // ----------------------------------------------------------------------------

  always @(posedge clk) begin
    #2;
    if (started) begin
      check(GROUP_KNOWN, (^{code, reset, track, frame}) !== 1'bx,
            $sformatf("sequencer outputs unknown: code %b reset %b track %b frame %b",
                      code, reset, track, frame));

      // retimed code, one slot behind
      if (previous_known)
        check(code_group(window), channel.code_q === previous_code,
              $sformatf("window %0d slot %0d: retimed code %0d, expected %0d",
                        window, slot, channel.code_q, previous_code));

      expect_outputs();
      check(code_group(window), code === expected_code,
            $sformatf("window %0d slot %0d: code %0d, expected %0d", window, slot, code, expected_code));
      check(GROUP_PHASES, reset === expected_reset && track === expected_track &&
                          frame === expected_frame,
            $sformatf("window %0d slot %0d: reset %b track %b frame %b, expected %b %b %b",
                      window, slot, reset, track, frame,
                      expected_reset, expected_track, expected_frame));
      previous_code  = expected_code;
      previous_known = 1;

      // first window after a release
      if (rst_n === 1'b1 && (!released || first_window)) begin
        check(GROUP_RELEASE, (^{code, reset, track, frame}) !== 1'bx,
              $sformatf("unknown output %0d edges after release", release_edges));
        if (released && slot == 1)
          check(GROUP_RELEASE, code === tap(0) && reset === 1'b0 && frame === 1'b0,
                $sformatf("slot 1 after release: code %0d reset %b frame %b", code, reset, frame));
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Checks after each falling edge
  // ----------------------------------------------------------------------------

  always @(negedge clk) begin
    #2;
    if (started) begin
      check(GROUP_KNOWN, frame_out === 1'b0 || frame_out === 1'b1,
            $sformatf("frame_out unknown (%b)", frame_out));
      expect_outputs();
      check(GROUP_PHASES, channel.reset_q === expected_reset && channel.track_q === expected_track &&
                          frame_out === expected_frame,
            $sformatf("window %0d slot %0d: retimed reset %b track %b frame_out %b, expected %b %b %b",
                      window, slot, channel.reset_q, channel.track_q, frame_out,
                      expected_reset, expected_track, expected_frame));
    end
  end

  // frame_out and track at the model's own step resolution
  initial begin
    #(STEP / 2.0);
    forever begin
      if (started)
        check(GROUP_PHASES, !(frame_out === 1'b1 && channel.track_q === 1'b1),
              "frame_out and retimed track high together");
      #STEP;
    end
  end

  // ----------------------------------------------------------------------------
  // Held samples
  // ----------------------------------------------------------------------------

  real largest_error;

  task automatic compare_sample(input int sampled);
    real predicted;
    real gain;
    real measured;
    real error;
    real start;
    real weight;

    predicted = 0.0;
    gain      = 0.0;
    for (int k = 1; k <= 14; k++) begin
      weight     = branch_gain(planned_code(sampled, k));
      start      = window_start[sampled] + (k + 1) * PERIOD;
      predicted += weight * stimulus_integral(sampled, start, start + PERIOD);
      gain      += weight * PERIOD * 1.0e-9;
    end

    measured = outp - outn;
    error    = (measured - predicted) / (LEVEL * gain);
    if (error < 0.0) error = -error;
    if (error > largest_error || error != error) largest_error = error;
    window_sampled[sampled] = 1;

    $display("sample window %0d %-4s code %s predicted %+.6f V measured %+.6f V error %.3f %%",
             sampled, kind_name(kind_of(sampled)),
             sampled == TEST_WINDOW ? "test " : "table", predicted, measured, 100.0 * error);
    check(GROUP_ANALOG, error <= TOLERANCE,
          $sformatf("window %0d: held %.6f V against %.6f V", sampled, measured, predicted));
    if (sampled == TEST_WINDOW)
      check(GROUP_TEST, error <= TOLERANCE, "held sample of the test window off its test code");
  endtask

  // The ADC takes window w - 1 as frame falls in slot 1 of window w.
  always @(negedge frame_out)
    if (released && !first_window && window >= 1 && !window_aborted[window - 1])
      compare_sample(window - 1);

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  // The stimulus moves to a new window 1.1 ns after its first edge, off the
  // step grid, to avoid a race with the step writer. The retimed code is 0 in
  // the first two slots, so that input is never integrated.
  always @(posedge clk) begin
    #1.1;
    if (released) stimulus_window = window;
  end

  // value for the middle of the coming step
  initial begin
    vin_p = 0.0;
    vin_n = 0.0;
    forever begin
      vin_p =  stimulus(stimulus_window, $realtime + STEP / 2.0) / 2.0;
      vin_n = -vin_p;
      #STEP;
    end
  end

  // ----------------------------------------------------------------------------
  // Tester
  // ----------------------------------------------------------------------------
  // test_en and test_code move on falling edges, half a slot from the rising
  // edge that samples them.

  always @(negedge clk)
    if (released) begin
      if (window == IGNORED_WINDOW && slot == 0)         begin test_en = 1'b1; test_code = 8'hFF; end
      if (window == IGNORED_WINDOW && slot == LAST_SLOT) test_en = 1'b0;
      if (window == ARMED_WINDOW && slot == 10)          test_code = TEST_CODE;
      if (window == ARMED_WINDOW && slot == LAST_SLOT)   test_en = 1'b1;
      if (window == TEST_WINDOW && slot == 0)            test_en = 1'b0;
      if (window == PULSE_WINDOW && slot == 3)           begin test_en = 1'b1; test_code = OTHER_CODE; end
      if (window == PULSE_WINDOW && slot == 4)           test_en = 1'b0;
    end

  // ----------------------------------------------------------------------------
  // Clock, reset and end of run
  // ----------------------------------------------------------------------------

  always #HALF_PERIOD clk = ~clk;

  task automatic finish_run();
    for (int w = 0; w < LAST_WINDOW; w++)
      if (!window_aborted[w])
        check(GROUP_ANALOG, window_sampled[w], $sformatf("window %0d never sampled", w));
    for (int group = 0; group < GROUPS; group++) begin
      if (checks[group] == 0) begin
        failures++;
        $display("FAIL no %s checks ran", group_name(group));
      end
      $display("group %-13s %7d checks %5d failed", group_name(group), checks[group], failed[group]);
    end
    $display("largest held-sample error %.3f %% of full scale, tolerance %.1f %%",
             100.0 * largest_error, 100.0 * TOLERANCE);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  initial begin
    for (int group = 0; group < GROUPS; group++) begin
      checks[group] = 0;
      failed[group] = 0;
    end
    failures        = 0;
    largest_error   = 0.0;
    started         = 0;
    released        = 0;
    release_edges   = 0;
    first_window    = 0;
    slot            = 0;
    window          = -1;
    stimulus_window = 0;
    previous_known  = 0;
    previous_code   = 8'd0;
    for (int w = 0; w < WINDOWS; w++) begin
      window_start[w]   = 0.0;
      window_aborted[w] = 0;
      window_sampled[w] = 0;
    end

    clk       = 1'b0;
    rst_n     = 1'bx;
    test_en   = 1'b0;
    test_code = 8'd0;

    #3 rst_n = 1'b0;
    #1 check(GROUP_RELEASE, code === 8'd0 && reset === 1'b1 && track === 1'b0 && frame === 1'b0,
             "outputs not in their reset state");
    #(FIRST_RELEASE - 4.0) rst_n = 1'b1;

    // reset inside a window, released at an odd time
    wait (released && window == RESET_WINDOW && slot == RESET_SLOT);
    #RESET_DELAY rst_n = 1'b0;
    previous_code = 8'd0;
    #1 check(GROUP_RELEASE, code === 8'd0 && reset === 1'b1 && track === 1'b0 && frame === 1'b0,
             "outputs not in their reset state");
    #(RESET_LENGTH - 1.0) rst_n = 1'b1;

    wait (released && window == LAST_WINDOW && slot == 8);
    #1 finish_run();
  end

  // A stalled sequencer ends the run with a failure.
  initial begin
    #20000;
    check(GROUP_TABLE, 0, "run stalled before the last window");
    finish_run();
  end

endmodule
