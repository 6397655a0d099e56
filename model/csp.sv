`timescale 1ns / 1ps

// C_F integrates the input current and R_F bleeds it through SW_F. The output
// stays between its floor and its top, and charge that arrives while it sits on
// the floor waits on the input in q_f until the sinks remove it.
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
    input  real  v_floor,
    input  real  v_top,
    output real  csp_out,
    output logic settled
);
  // closed-loop time constant with a 10 pF strip
  localparam real TAU_LOOP = 4e-9;

  real q_f;
  real target;
  real i_rf;

  always @(tick) begin
    i_rf = fb_on ? (v_q - csp_out) / r_f : 0.0;
    q_f += (i_in - i_sink - i_rf) * dt;

    target = v_q - q_f / c_f;
    if (target < v_floor) target = v_floor;
    if (target > v_top) target = v_top;

    csp_out <= approach(csp_out, target, dt, TAU_LOOP);
    settled <= magnitude(target - csp_out) < 1e-3 && magnitude(i_in - i_sink) < 0.5e-6;
  end

  task automatic rest;
    q_f = 0.0;
    csp_out = v_q;
    settled = 1'b1;
  endtask
endmodule
