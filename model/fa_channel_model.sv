// ==============================================================================
// fa_channel_model.sv   real-number model of the FA channel
// ==============================================================================
//
// Each half integrates its branch current
//
//   i = (v_x - v_vg) / (Z_vg + 1 / G(code))
//   G(code) = sum over the bits that are on of G_b
//   G_b = n_b / (1 / g_unit + R_sw,b)     bits 4 to 7, n_b parallel units
//   G_b = 1 / (k_b / g_unit + R_sw,b)     bits 0 to 3, strings of k_b units
//
// onto C_f, with the virtual ground following the output by the inverter's
// gain (v_vg = v_trip - u / A, so u = -Q / (C_f (1 + 1 / A))). Each leg's
// input v_x sits behind R_s, and a clear string of bits 0 to 3 loads it with
// g_clear,b into vd, which joins both halves at the common mode of their v_x.
// For a differential input the branch current is therefore
//
//   i = (v_in - v_vg) / (R_s + (1 + R_s G_clear(code)) (Z_vg + 1 / G(code)))
//
// A unit bit that turns on or off adds its switched charge, q_on,b (v_x - v_vg)
// or q_off,b (v_x - v_vg), at the edge. A string swings between vd and the
// virtual ground, which sit at the same voltage, so it adds none.
//
// The inner nodes of a string low-pass its current, by 40 degrees for bit 0
// at 20.625 MHz. Each string is therefore an RC ladder, of three nodes for
// bit 0 and one for bits 1 to 3, with its k_b / g_unit split equally between
// the parts, R_sw,b added to the far part and c_string,b shared equally by
// the nodes. The near end sits at v_x, and the far end at the virtual ground
// while the bit is on and at vd while it is clear, through a steer gate of
// the string gate's size. The ladder takes one backward-Euler step with each
// step of the model, and the current out of its far end stands in for
// G_b (v_x - v_vg) while the bit is on. The DAC's
// feedthrough capacitance adds c_through d(v_x - v_vg) all the time, and the
// track gate adds its turn-off step to the held value. Voltages are against
// vcm, and outputs against ground.
//
// The parameter file holds one "name value" line for each parameter, in SI
// units. The file is named by the plusarg +params=FILE. A missing file, an
// unknown, repeated or missing name, or a line that does not read as a name
// and a number stops the simulation.

`timescale 1ns/1ps

module fa_channel_model #(
  parameter real STEP_NS = 0.25
) (
  input  logic       clk,
  input  logic [7:0] code,
  input  logic       reset,
  input  logic       track,
  input  logic       frame,
  input  real        vin_p,
  input  real        vin_n,
  output real        outp,
  output real        outn,
  output logic       frame_out
);

  localparam int BITS    = 8;
  localparam int STRINGS = 4;          // bits 0 to 3
  localparam int COUNT   = 11 + BITS + 2 * STRINGS + 2 * (BITS - STRINGS);

  // units in each bit: parallel for bits 4 to 7, series for bits 0 to 3
  function automatic int units(input int b);
    return b >= 4 ? 1 << (b - 4) : 1 << (4 - b);
  endfunction

  // ----------------------------------------------------------------------------
  // Parameters of the corner
  // ----------------------------------------------------------------------------

  real g_unit;                 // S, one res_high_po unit
  real c_through;              // F, DAC input to virtual ground, every bit off
  real r_switch [BITS];        // ohm, each bit's gate
  real g_clear  [BITS];        // S, each string into vd while clear, none for units
  real c_string [STRINGS];     // F, inner nodes of each string
  real q_on     [BITS];        // C/V, charge into the virtual ground at turn-on
  real q_off    [BITS];        // C/V, the same at turn-off, units only
  real c_f;                    // F
  real z_vg;                   // ohm, virtual-ground impedance
  real gain;                   // V/V, inverter gain
  real trip_p;                 // V, trip point of each half against vcm
  real trip_n;
  real v_cm;                   // V, vcm against ground
  real hold_error;             // held over tracked value, less one
  real hold_pedestal;          // V, common-mode step at track-off
  real r_source;               // ohm, one leg of the source

  real g_bit [BITS];

  task automatic fail(input string message);
    $display("fa_channel_model: error: %s", message);
    $fatal(1, "fa_channel_model: %s", message);
  endtask

  function automatic bit assign_parameter(input string name, input real value);
    int index;
    for (index = 0; index < BITS; index++) begin
      if (name == $sformatf("r_switch_%0d", index)) begin r_switch[index] = value; return 1; end
      if (index < STRINGS) begin
        if (name == $sformatf("g_clear_%0d", index))  begin g_clear[index]  = value; return 1; end
        if (name == $sformatf("c_string_%0d", index)) begin c_string[index] = value; return 1; end
      end else begin
        if (name == $sformatf("q_on_%0d", index))    begin q_on[index]    = value; return 1; end
        if (name == $sformatf("q_off_%0d", index))   begin q_off[index]   = value; return 1; end
      end
    end
    if      (name == "g_unit")        g_unit        = value;
    else if (name == "c_through")     c_through     = value;
    else if (name == "c_f")           c_f           = value;
    else if (name == "z_vg")          z_vg          = value;
    else if (name == "gain")          gain          = value;
    else if (name == "trip_p")        trip_p        = value;
    else if (name == "trip_n")        trip_n        = value;
    else if (name == "v_cm")          v_cm          = value;
    else if (name == "hold_error")    hold_error    = value;
    else if (name == "hold_pedestal") hold_pedestal = value;
    else if (name == "r_source")      r_source      = value;
    else return 0;
    return 1;
  endfunction

  function automatic bit finite(input real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  task automatic read_parameters();
    string path;
    string line;
    string name;
    string rest;
    string seen [64];
    int    count;
    real   value;
    int    handle;
    int    fields;
    int    number;

    if (!$value$plusargs("params=%s", path)) fail("no +params=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0) fail($sformatf("cannot open %s", path));

    number = 0;
    count  = 0;
    while ($fgets(line, handle)) begin
      number++;
      name   = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (fields != 2 || !finite(value))
        fail($sformatf("%s:%0d: expected 'name value'", path, number));
      for (int k = 0; k < count; k++)
        if (seen[k] == name) fail($sformatf("%s:%0d: %s given twice", path, number, name));
      if (!assign_parameter(name, value))
        fail($sformatf("%s:%0d: unknown parameter %s", path, number, name));
      if (count == 64) fail($sformatf("%s: too many lines", path));
      seen[count++] = name;
    end
    $fclose(handle);

    if (count != COUNT)
      fail($sformatf("%s: %0d parameters, %0d expected", path, count, COUNT));
    if (g_unit <= 0 || c_f <= 0 || gain <= 1 || z_vg < 0 || r_source < 0)
      fail($sformatf("%s: g_unit, c_f, gain, z_vg or r_source out of range", path));
  endtask

  // ----------------------------------------------------------------------------
  // Branch conductances
  // ----------------------------------------------------------------------------

  task automatic set_branches();
    for (int b = 0; b < BITS; b++) begin
      if (r_switch[b] < 0) fail($sformatf("r_switch_%0d is negative", b));
      if (b >= STRINGS) begin
        g_bit[b]   = units(b) / (1.0 / g_unit + r_switch[b]);
        g_clear[b] = 0.0;
      end else begin
        g_bit[b]   = 1.0 / (units(b) / g_unit + r_switch[b]);
        q_on[b]    = 0.0;
        q_off[b]   = 0.0;
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // String ladders
  // ----------------------------------------------------------------------------
  // The ladders are stepped in straight-line code, because a looped step of
  // eight ladders took the sweep from 9 s to 65 s in Icarus. The matrix of a
  // ladder is the same in both states of its bit, so it is eliminated once.

  function automatic int nodes(input int b);
    return b == 0 ? 3 : 1;
  endfunction

  real ladder_part [STRINGS];  // S, each part but the far one
  real ladder_tail [STRINGS];  // S, far part with its gate
  real ladder_hold [STRINGS];  // S, node capacitance over the step
  real weight_node [STRINGS];  // one-node ladders: new node from old node,
  real weight_near [STRINGS];  // near end and far end
  real weight_far  [STRINGS];
  real scale_0, scale_1, scale_2;      // string 0: inverse pivots
  real carry_0, carry_1;               // string 0: forward elimination

  real node_0 [2][3];          // V, string 0 nodes of each half
  real node   [2][STRINGS];    // V, node of strings 1 to 3

  task automatic set_ladders();
    real pivot_0;
    real pivot_1;
    real pivot_2;
    real total;
    for (int b = 0; b < STRINGS; b++) begin
      if (c_string[b] < 0) fail($sformatf("c_string_%0d is negative", b));
      ladder_part[b] = (nodes(b) + 1) * g_unit / units(b);
      ladder_tail[b] = 1.0 / (1.0 / ladder_part[b] + r_switch[b]);
      ladder_hold[b] = c_string[b] / nodes(b) / (STEP_NS * 1.0e-9);
      total          = ladder_hold[b] + ladder_part[b] + ladder_tail[b];
      weight_node[b] = ladder_hold[b] / total;
      weight_near[b] = ladder_part[b] / total;
      weight_far[b]  = ladder_tail[b] / total;
    end
    pivot_0 = ladder_hold[0] + 2.0 * ladder_part[0];
    pivot_1 = ladder_hold[0] + 2.0 * ladder_part[0] - ladder_part[0] * ladder_part[0] / pivot_0;
    pivot_2 = ladder_hold[0] + ladder_part[0] + ladder_tail[0] - ladder_part[0] * ladder_part[0] / pivot_1;
    scale_0 = 1.0 / pivot_0;
    scale_1 = 1.0 / pivot_1;
    scale_2 = 1.0 / pivot_2;
    carry_0 = ladder_part[0] / pivot_0;
    carry_1 = ladder_part[0] / pivot_1;
    for (int h = 0; h < 2; h++) begin
      for (int j = 0; j < 3; j++) node_0[h][j] = 0.0;
      for (int b = 0; b < STRINGS; b++) node[h][b] = 0.0;
    end
  endtask

  function automatic real dac_conductance(input logic [7:0] value);
    real total = 0.0;
    for (int b = 0; b < BITS; b++)
      if (value[b]) total += g_bit[b];
    return total;
  endfunction

  // one leg's load into vd
  function automatic real clear_conductance(input logic [7:0] value);
    real total = 0.0;
    for (int b = 0; b < STRINGS; b++)
      if (!value[b]) total += g_clear[b];
    return total;
  endfunction

  // ----------------------------------------------------------------------------
  // Retiming as in fa_drivers
  // ----------------------------------------------------------------------------
  // Codes on the next rising edge, phases and frame on the falling edge.

  logic [7:0] code_q;
  logic       reset_q;
  logic       track_q;

  always_ff @(posedge clk) code_q <= code;

  always_ff @(negedge clk) begin
    reset_q   <= reset;
    track_q   <= track;
    frame_out <= frame;
  end

  // ----------------------------------------------------------------------------
  // Integration
  // ----------------------------------------------------------------------------
  // State is read in the middle of each step, so clock edges on step
  // boundaries never race with it. A stimulus written at a step boundary is
  // taken as its value in the middle of the step.

  real        charge_p, charge_n;      // C, into each virtual ground
  real        u_p, u_n;                // V, integrator outputs against trip
  real        i_p, i_n;                // A, branch currents of the step
  real        d_p, d_n;                // V, across the DAC, last step
  real        leg_p, leg_n;            // V, v_x of each leg, last solve
  logic [7:0] code_last;
  logic       track_last;
  bit         known;

  function automatic real output_swing(input real charge);
    return -charge / (c_f * (1.0 + 1.0 / gain));
  endfunction

  // Branch currents and the voltage v_x - v_vg across each DAC. The common
  // mode of v_x sees R_s against the DAC alone, and the difference sees the
  // clear load besides, because vd sits at the common mode.
  task automatic solve_legs(input real conductance, input real clear,
                            output real current_p, output real current_n,
                            output real across_p, output real across_n);
    real vg_p       = trip_p - u_p / gain;
    real vg_n       = trip_n - u_n / gain;
    real admittance = conductance > 0 ? 1.0 / (z_vg + 1.0 / conductance) : 0.0;
    real loaded     = r_source * admittance;
    real common     = (vin_p + vin_n + loaded * (vg_p + vg_n)) / (1.0 + loaded);
    real difference = (vin_p - vin_n + loaded * (vg_p - vg_n)) / (1.0 + loaded + r_source * clear);
    real x_p        = (common + difference) / 2.0;
    real x_n        = (common - difference) / 2.0;

    leg_p     = x_p;
    leg_n     = x_n;
    current_p = admittance * (x_p - vg_p);
    current_n = admittance * (x_n - vg_n);
    across_p  = conductance > 0 ? current_p / conductance : x_p - vg_p;
    across_n  = conductance > 0 ? current_n / conductance : x_n - vg_n;
  endtask

  // One backward-Euler step of every string's ladder, written out in full. An
  // on string's far-end current replaces its static current in the branch
  // current, and a clear string's far end sits at vd.
  real far;
  real vd;
  real sweep_0, sweep_1, sweep_2;

  task step_strings(input logic [7:0] value, input real across_p, input real across_n);
    vd = (leg_p + leg_n) / 2.0;

    // p half
    far = value[0] ? leg_p - across_p : vd;
    sweep_0 = ladder_hold[0] * node_0[0][0] + ladder_part[0] * leg_p;
    sweep_1 = ladder_hold[0] * node_0[0][1] + carry_0 * sweep_0;
    sweep_2 = ladder_hold[0] * node_0[0][2] + ladder_tail[0] * far + carry_1 * sweep_1;
    node_0[0][2] = sweep_2 * scale_2;
    node_0[0][1] = (sweep_1 + ladder_part[0] * node_0[0][2]) * scale_1;
    node_0[0][0] = (sweep_0 + ladder_part[0] * node_0[0][1]) * scale_0;
    if (value[0]) i_p += ladder_tail[0] * (node_0[0][2] - far) - g_bit[0] * (leg_p - far);
    far = value[1] ? leg_p - across_p : vd;
    node[0][1] = weight_node[1] * node[0][1] + weight_near[1] * leg_p + weight_far[1] * far;
    if (value[1]) i_p += ladder_tail[1] * (node[0][1] - far) - g_bit[1] * (leg_p - far);
    far = value[2] ? leg_p - across_p : vd;
    node[0][2] = weight_node[2] * node[0][2] + weight_near[2] * leg_p + weight_far[2] * far;
    if (value[2]) i_p += ladder_tail[2] * (node[0][2] - far) - g_bit[2] * (leg_p - far);
    far = value[3] ? leg_p - across_p : vd;
    node[0][3] = weight_node[3] * node[0][3] + weight_near[3] * leg_p + weight_far[3] * far;
    if (value[3]) i_p += ladder_tail[3] * (node[0][3] - far) - g_bit[3] * (leg_p - far);

    // n half
    far = value[0] ? leg_n - across_n : vd;
    sweep_0 = ladder_hold[0] * node_0[1][0] + ladder_part[0] * leg_n;
    sweep_1 = ladder_hold[0] * node_0[1][1] + carry_0 * sweep_0;
    sweep_2 = ladder_hold[0] * node_0[1][2] + ladder_tail[0] * far + carry_1 * sweep_1;
    node_0[1][2] = sweep_2 * scale_2;
    node_0[1][1] = (sweep_1 + ladder_part[0] * node_0[1][2]) * scale_1;
    node_0[1][0] = (sweep_0 + ladder_part[0] * node_0[1][1]) * scale_0;
    if (value[0]) i_n += ladder_tail[0] * (node_0[1][2] - far) - g_bit[0] * (leg_n - far);
    far = value[1] ? leg_n - across_n : vd;
    node[1][1] = weight_node[1] * node[1][1] + weight_near[1] * leg_n + weight_far[1] * far;
    if (value[1]) i_n += ladder_tail[1] * (node[1][1] - far) - g_bit[1] * (leg_n - far);
    far = value[2] ? leg_n - across_n : vd;
    node[1][2] = weight_node[2] * node[1][2] + weight_near[2] * leg_n + weight_far[2] * far;
    if (value[2]) i_n += ladder_tail[2] * (node[1][2] - far) - g_bit[2] * (leg_n - far);
    far = value[3] ? leg_n - across_n : vd;
    node[1][3] = weight_node[3] * node[1][3] + weight_near[3] * leg_n + weight_far[3] * far;
    if (value[3]) i_n += ladder_tail[3] * (node[1][3] - far) - g_bit[3] * (leg_n - far);
  endtask

  task automatic switched_charge(input logic [7:0] old_code, input logic [7:0] new_code);
    real g_old = dac_conductance(old_code);
    real v_p;
    real v_n;
    real unused_p;
    real unused_n;
    // i_p also holds the ladders' currents, so the last step's voltage is taken
    if (g_old > 0) begin
      v_p = d_p;
      v_n = d_n;
    end else begin
      solve_legs(0.0, clear_conductance(old_code), unused_p, unused_n, v_p, v_n);
    end
    for (int b = STRINGS; b < BITS; b++) begin
      if (!old_code[b] && new_code[b]) begin
        charge_p += q_on[b] * v_p;
        charge_n += q_on[b] * v_n;
      end else if (old_code[b] && !new_code[b]) begin
        charge_p += q_off[b] * v_p;
        charge_n += q_off[b] * v_n;
      end
    end
  endtask

  task automatic feedthrough(input real across_p, input real across_n);
    charge_p += c_through * (across_p - d_p);
    charge_n += c_through * (across_n - d_n);
    d_p = across_p;
    d_n = across_n;
  endtask

  task automatic hold();
    real held_p = v_cm + trip_p + u_p * (1.0 + hold_error) + hold_pedestal;
    real held_n = v_cm + trip_n + u_n * (1.0 + hold_error) + hold_pedestal;
    // the half fed by inn drives outp
    outp = held_n;
    outn = held_p;
  endtask

  initial begin
    real conductance;
    real clear;
    real across_p;
    real across_n;

    read_parameters();
    set_branches();
    set_ladders();

    outp       = 0.0 / 0.0;
    outn       = 0.0 / 0.0;
    charge_p   = 0.0;
    charge_n   = 0.0;
    u_p        = 0.0;
    u_n        = 0.0;
    i_p        = 0.0;
    i_n        = 0.0;
    d_p        = 0.0;
    d_n        = 0.0;
    code_last  = 8'd0;
    track_last = 1'b0;
    known      = 0;
    conductance = 0.0;
    clear       = 0.0;

    forever begin
      #(STEP_NS / 2.0);

      if ((^{code_q, reset_q, track_q}) === 1'bx) begin
        // until the drivers hold known values the integrator state is lost
        known = 0;
        outp  = 0.0 / 0.0;
        outn  = 0.0 / 0.0;
      end else begin
        if (!known) begin
          charge_p    = 0.0;
          charge_n    = 0.0;
          code_last   = code_q;
          conductance = dac_conductance(code_q);
          clear       = clear_conductance(code_q);
          solve_legs(conductance, clear, i_p, i_n, d_p, d_n);
          known       = 1;
        end

        // track-off holds the last step's outputs, ahead of a reset
        if (track_last && !track_q) hold();

        if (code_q != code_last) begin
          switched_charge(code_last, code_q);
          conductance = dac_conductance(code_q);
          clear       = clear_conductance(code_q);
          code_last   = code_q;
        end

        solve_legs(conductance, clear, i_p, i_n, across_p, across_n);
        step_strings(code_q, across_p, across_n);
        charge_p += i_p * STEP_NS * 1.0e-9;
        charge_n += i_n * STEP_NS * 1.0e-9;
        feedthrough(across_p, across_n);

        if (reset_q) begin
          charge_p = 0.0;
          charge_n = 0.0;
        end

        u_p = output_swing(charge_p);
        u_n = output_swing(charge_n);

        if (track_q) begin
          outp = v_cm + trip_n + u_n;
          outn = v_cm + trip_p + u_p;
        end
        track_last = track_q;
      end

      #(STEP_NS / 2.0);
    end
  end

endmodule
