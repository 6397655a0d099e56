`timescale 1ns / 1ps

// schmitt cell: the reset starts below V_th1 and ends above V_th2; above V_th3
// the reset runs slow. Comparator delays follow each decision.
module thresholds (
    input  logic tick,
    input  real  csp_out,
    input  real  v_th1,
    input  real  v_th2,
    input  real  v_th3,
    output logic rst,
    output logic slow
);
  localparam real DELAY = 4.0;  // ns, comparator and latch

  logic tripped = 1'b0;

  always @(tick) begin
    if (csp_out < v_th1) tripped = 1'b1;
    else if (csp_out > v_th2) tripped = 1'b0;

    rst <= #(DELAY) tripped;
    slow <= #(DELAY) tripped && csp_out > v_th3;
  end

  task automatic rest;
    tripped = 1'b0;
    rst = 1'b0;
    slow = 1'b0;
  endtask
endmodule
