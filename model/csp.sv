`timescale 1ns / 1ps

// C_F integrates the input current and R_F bleeds it through SW_F. Once the
// output reaches the clamp level, C_S joins the feedback: the output holds the
// clamp, the input stays a virtual ground, and the charge beyond C_F's share
// moves onto C_S until the sinks take it back. Charge beyond C_S's room waits
// on the input, with the output on its floor.
//
// Between events a keeper (24 Mohm, R_K C_S about 260 us) holds C_S's far plate
// at x's rest level, and a lift with its own low-overdrive bias brings x back to
// that level before the reset's slow phase opens the switch, so every event finds
// C_S with the charge of its rest: q_s starts from zero. The input's rise while
// the clamp takes over (70 to 90 mV with the NMOS half beside the input device)
// lasts tens of ns and is not modelled.
module csp
  import model_pkg::*;
(
    input  logic tick,
    input  real  dt,
    input  real  i_in,
    input  real  i_sink,
    input  logic fb_on,
    input  real  v_q,
    input  real  c_f,
    input  real  r_f,
    input  real  v_clamp,
    input  real  c_s,
    input  real  s_room,
    input  real  v_floor,
    input  real  v_top,
    output real  csp_out,
    output real  q_s,
    output logic settled
);
  // closed-loop time constant with a 10 pF strip
  localparam real TAU_LOOP = 4e-9;

  real q_in;
  real q_clamp;
  real target;
  real i_rf;

  always @(tick) begin
    i_rf = fb_on ? (v_q - csp_out) / r_f : 0.0;
    q_in += (i_in - i_sink - i_rf) * dt;

    // C_F alone down to the clamp, then C_S up to its room
    q_clamp = c_f * (v_q - v_clamp);
    q_s = q_in - q_clamp;
    if (q_s < 0.0) q_s = 0.0;
    if (q_s > c_s * s_room) q_s = c_s * s_room;

    target = v_q - (q_in - q_s) / c_f;
    if (target < v_floor) target = v_floor;
    if (target > v_top) target = v_top;

    csp_out <= approach(csp_out, target, dt, TAU_LOOP);
    settled <= magnitude(target - csp_out) < 1e-3 && magnitude(i_in - i_sink) < 0.5e-6;
  end

  task automatic rest;
    q_in = 0.0;
    q_s = 0.0;
    csp_out = v_q;
    settled = 1'b1;
  endtask
endmodule
