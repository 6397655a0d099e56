`timescale 1ns / 1ps

// op-amp integrator on C_AUX with its virtual ground at V_AUX0. Sink 2 draws
// charge from the summing node and C_LPF returns it; SW_AUX empties C_AUX.
module integrator
  import model_pkg::*;
(
    input  logic tick,
    input  real  dt,
    input  real  i_sink2,
    input  real  i_lpf,
    input  logic aux_rst,
    input  real  c_aux,
    input  real  v_aux0,
    output real  aux_out,
    output logic settled
);
  localparam real TAU_EMPTY = 10e-9;  // SW_AUX and the op-amp's slew, about 60 ns to 1 mV
  localparam real V_MAX = 2.6;        // output swing at the top

  real v;

  always @(tick) begin
    if (aux_rst) v = approach(v, v_aux0, dt, TAU_EMPTY);
    else v += (i_sink2 - i_lpf) * dt / c_aux;
    if (v > V_MAX) v = V_MAX;

    aux_out <= v;
    settled <= aux_rst || magnitude(i_sink2 - i_lpf) < 10e-9;
  end

  task automatic rest;
    v = v_aux0;
    aux_out = v_aux0;
    settled = 1'b1;
  endtask
endmodule
