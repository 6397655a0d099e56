`timescale 1ns / 1ps

// op-amp integrator on C_AUX with its virtual ground at V_AUX0. Sink 2 draws
// charge from sum and C_LPF returns it. With SW_AUX closed the op-amp is a
// follower that needs about TAU_LOOP to answer, so a fast fall of the chain
// pulls sum and aux_out down together; once SW_AUX opens, the charge that
// brings sum back flows through C_AUX and stays in the flat-top.
module integrator
  import model_pkg::*;
(
    input  logic tick,
    input  real  dt,
    input  real  i_sink2,
    input  real  i_lpf,
    input  logic aux_rst,
    input  real  c_aux,
    input  real  c_lpf,
    input  real  v_aux0,
    output real  aux_out,
    output logic settled
);
  localparam real TAU_LOOP = 5e-9;    // follower and integrator response
  localparam real C_SUM = 0.5e-12;    // sum's own capacitance: sink 2, input pair, SW_AUX
  localparam real C_OUT = 1.5e-12;    // aux_out's load with SW_AUX closed: pin load and hold inputs
  localparam real R_SWITCH = 100.0;   // SW_AUX closed
  localparam real V_MAX = 2.6;        // output swing at the top

  real sum, v, sum_next, c_node;

  always @(tick) begin
    if (aux_rst) begin
      c_node = C_SUM + c_lpf + C_OUT;
      sum_next = approach(sum, v_aux0 + (i_lpf - i_sink2) * TAU_LOOP / c_node, dt, TAU_LOOP);
      // the follower feeds sum through SW_AUX
      v = sum_next - (i_lpf - i_sink2) * R_SWITCH;
    end else begin
      c_node = C_SUM + c_lpf;
      sum_next = approach(sum, v_aux0 + (i_lpf - i_sink2) * TAU_LOOP / c_node, dt, TAU_LOOP);
      v += sum_next - sum + ((i_sink2 - i_lpf) * dt + c_node * (sum_next - sum)) / c_aux;
    end
    sum = sum_next;
    if (v > V_MAX) v = V_MAX;

    aux_out <= v;
    settled <= magnitude(sum - v_aux0) < 1e-3 && (aux_rst || magnitude(i_sink2 - i_lpf) < 10e-9);
  end

  task automatic rest;
    sum = v_aux0;
    v = v_aux0;
    aux_out = v_aux0;
    settled = 1'b1;
  endtask
endmodule
