`timescale 1ns / 1ps

// strip signal: a charge as a triangle of current, 25 ns up and 25 ns down
module strip (
    output real i_strip
);
  localparam real EDGE = 25.0;  // ns
  localparam int STEPS = 50;

  initial i_strip = 0.0;

  task automatic fire(input real charge);
    real peak;
    peak = charge / (EDGE * 1e-9);
    for (int k = 1; k <= STEPS; k++) begin
      i_strip = peak * k / STEPS;
      #(EDGE / STEPS);
    end
    for (int k = STEPS - 1; k >= 0; k--) begin
      i_strip = peak * k / STEPS;
      #(EDGE / STEPS);
    end
  endtask
endmodule
