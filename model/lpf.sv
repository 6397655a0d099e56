`timescale 1ns / 1ps

// RC chain from csp_out into C_LPF, whose far plate sits on the integrator's
// virtual ground, and the arm comparator against aref, csp_out's own RC copy.
// The chain is stepped by backward Euler, so a long step stays stable.
module lpf
  import model_pkg::*;
(
    input  logic tick,
    input  real  dt,
    input  real  csp_out,
    input  real  r_chain,
    input  real  c_chain,
    input  real  c_lpf,
    output real  lpf_end,
    output real  i_lpf,
    output logic arm,
    output logic settled
);
  localparam real TAU_AREF = 8.4e-9;   // 8.4 kohm, 1 pF
  localparam real ARM_OFFSET = 50e-3;  // below aref
  localparam real ARM_DELAY = 5.0;     // ns

  real v1, v2, v_end;
  real aref;

  // three equal sections, two inner capacitors and C_LPF:
  //   (a1 + 2g) v1 - g v2           = a1 v1_old + g csp_out
  //   -g v1 + (a2 + 2g) v2 - g v_end = a2 v2_old
  //   -g v2 + (a3 + g) v_end        = a3 v_end_old
  task automatic solve_chain;
    real g, a1, a2, a3;
    real d1, d2, d3, r1, r2, r3, v_new;
    g  = 1.0 / r_chain;
    a1 = c_chain / dt;
    a2 = c_chain / dt;
    a3 = c_lpf / dt;

    // forward elimination
    d1 = a1 + 2.0 * g;
    r1 = a1 * v1 + g * csp_out;
    d2 = a2 + 2.0 * g - g * g / d1;
    r2 = a2 * v2 + g * r1 / d1;
    r3 = a3 * v_end + g * r2 / d2;

    // back substitution
    d3 = a3 + g - g * g / d2;
    v_new = r3 / d3;
    i_lpf <= c_lpf * (v_new - v_end) / dt;
    v_end = v_new;
    v2 = (r2 + g * v_end) / d2;
    v1 = (r1 + g * v2) / d1;
  endtask

  always @(tick) begin
    solve_chain();
    lpf_end <= v_end;

    aref = approach(aref, csp_out, dt, TAU_AREF);
    arm <= #(ARM_DELAY) csp_out < aref - ARM_OFFSET;

    settled <= magnitude(v_end - csp_out) < 2e-3 && magnitude(aref - csp_out) < 2e-3;
  end

  task automatic rest(input real level);
    v1 = level;
    v2 = level;
    v_end = level;
    aref = level;
    lpf_end = level;
    i_lpf = 0.0;
    arm = 1'b0;
    settled = 1'b1;
  endtask
endmodule
