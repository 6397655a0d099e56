`timescale 1ns / 1ps

// real-number model of the channel. Its parameters come from a file of
// "name value" lines (SI units) named by +parameters=FILE, which the model
// bench writes from block runs inside the channel netlist. The blocks step
// together on tick: finely while anything moves, coarsely once the channel
// rests, and at once when an input or a control signal changes.
module channel_model (
    input  real        i_strip,
    input  real        cal_in,
    input  logic [3:0] trim,
    input  logic       hold_en,
    input  logic       cmp_en,
    output real        csp_out,
    output real        aux_out,
    output logic       cmp_out,
    output logic       busy
);
  localparam real FINE = 0.5;        // ns
  localparam real COARSE = 20.0;     // ns
  localparam real TOP_ROOM = 0.3;    // csp_out's top above V_Q
  localparam real C_CHAIN = 0.5e-12; // each inner capacitor of the chain, as drawn
  localparam int REQUIRED = 36;

  // parameters
  real v_q, v_aux0, c_f, r_f, c_aux, c_lpf, chain_tau, c_cal;
  real v_th1, v_th2, v_th3, v_floor;
  real v_clamp, c_s, s_room;
  real i_res1, i_res1_slow, i_res2_slow;
  real i_res2_table[0:15];
  real hold_offset, droop_rate;
  real r_chain;

  // internal nodes
  real lpf_end, i_lpf, i_sink1, i_sink2, i_in, i_res2, q_s;
  logic rst, slow, arm, sink_en, fb_on, aux_rst, strobe;
  logic capture1, capture2, compare;
  logic csp_settled, lpf_settled, aux_settled;

  // stepping
  logic tick = 1'b0;
  logic ready = 1'b0;
  real dt = FINE * 1e-9;
  real last = 0.0;
  real cal_last;
  real strip_last;

  assign i_res2 = $isunknown(trim) ? 0.0 : i_res2_table[trim];

  csp u_csp (
      .tick, .dt, .i_in, .i_sink(i_sink1), .fb_on, .v_q, .c_f, .r_f, .v_clamp, .c_s, .s_room,
      .v_floor, .v_top(v_q + TOP_ROOM), .csp_out, .q_s, .settled(csp_settled));

  thresholds u_thresholds (.tick, .csp_out, .v_th1, .v_th2, .v_th3, .rst, .slow);

  sinks u_sinks (.sink_en, .slow, .i_res1, .i_res1_slow, .i_res2, .i_res2_slow, .i_sink1, .i_sink2);

  lpf u_lpf (
      .tick, .dt, .csp_out, .r_chain, .c_chain(C_CHAIN), .c_lpf, .lpf_end, .i_lpf, .arm,
      .settled(lpf_settled));

  integrator u_integrator (
      .tick, .dt, .i_sink2, .i_lpf, .aux_rst, .c_aux, .c_lpf, .v_aux0, .aux_out, .settled(aux_settled));

  ctrl u_ctrl (
      .arm, .rst, .hold_en, .cmp_en, .sink_en, .fb_on, .aux_rst, .busy, .strobe, .capture1,
      .capture2, .compare);

  hold u_hold (
      .tick, .dt, .aux_out, .capture1, .capture2, .compare, .hold_offset, .droop_rate, .cmp_out);

  // Each step charges the input with the current of the interval just ended:
  // strip current is held between its own changes, which wake the stepper,
  // and the calibration capacitor passes C_CAL times cal_in's change.
  always begin
    wait (ready);
    fork
      #(csp_settled && lpf_settled && aux_settled && !sink_en ? COARSE : FINE);
      @(i_strip or cal_in or trim or hold_en or cmp_en or arm or rst or slow or sink_en or aux_rst
        or strobe);
    join_any
    disable fork;
    if ($realtime > last) begin
      dt = ($realtime - last) * 1e-9;
      last = $realtime;
      i_in = strip_last + c_cal * (cal_in - cal_last) / dt;
      strip_last = i_strip;
      cal_last = cal_in;
      tick = !tick;
    end
  end

  // parameter file: "name value" lines, # starts a comment
  task automatic load(input string path);
    integer file, code, found;
    string line;
    reg [8*32-1:0] name;
    real value;
    found = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameters %0s", path);
    while ($fgets(line, file) != 0) begin
      if ($sscanf(line, "%s", name) != 1 || line[0] == "#") continue;
      if ($sscanf(line, "%s %e", name, value) != 2) $fatal(1, "model: unreadable line in %0s", path);
      found += 1;
      case (name)
        "v_q": v_q = value;
        "v_aux0": v_aux0 = value;
        "c_f": c_f = value;
        "r_f": r_f = value;
        "c_aux": c_aux = value;
        "c_lpf": c_lpf = value;
        "chain_tau": chain_tau = value;
        "c_cal": c_cal = value;
        "v_th1": v_th1 = value;
        "v_th2": v_th2 = value;
        "v_th3": v_th3 = value;
        "v_floor": v_floor = value;
        "v_clamp": v_clamp = value;
        "c_s": c_s = value;
        "s_room": s_room = value;
        "i_res1": i_res1 = value;
        "i_res1_slow": i_res1_slow = value;
        "i_res2_slow": i_res2_slow = value;
        "hold_offset": hold_offset = value;
        "hold_droop_rate": droop_rate = value;
        "v_in", "c_hold": found -= 1;
        default:
          if ($sscanf(name, "i_res2_c%d", code) == 1 && code >= 0 && code < 16)
            i_res2_table[code] = value;
          else $fatal(1, "model: unknown parameter %0s", name);
      endcase
    end
    $fclose(file);
    if (found != REQUIRED) $fatal(1, "model: %0d parameters in %0s, %0d expected", found, path, REQUIRED);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: no +parameters=FILE");
    load(path);
    r_chain = chain_tau / (3.0 * (C_CHAIN + c_lpf));

    cal_last = cal_in;
    strip_last = i_strip;
    i_in = 0.0;
    u_csp.rest();
    u_thresholds.rest();
    u_lpf.rest(v_q);
    u_integrator.rest();
    u_ctrl.rest();
    u_hold.rest(v_aux0);
    ready = 1'b1;
  end
endmodule
