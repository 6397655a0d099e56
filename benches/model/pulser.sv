`timescale 1ns / 1ps

// pulser behind cal_in: 1 V while cal_base is high and 2 V more while cal_fire
// is high, with 25 ns rising edges; every fall takes 50 us, so that it never
// drives the CSP past its top.
module pulser (
    input  logic cal_base,
    input  logic cal_fire,
    output real  cal_in
);
  localparam real RISE = 25.0;     // ns
  localparam real FALL = 50e3;     // ns
  localparam int RISE_STEPS = 50;
  localparam int FALL_STEPS = 500;

  real target;

  initial cal_in = 0.0;

  event change;

  // a new level stops a ramp under way and starts from where it stands
  always @(cal_base or cal_fire) begin
    disable ramp;
    #0 ->change;
  end

  always @(change) begin : ramp
    real start;
    target = (cal_base === 1'b1 ? 1.0 : 0.0) + (cal_fire === 1'b1 ? 2.0 : 0.0);
    start = cal_in;
    if (target > start) begin
      for (int k = 1; k <= RISE_STEPS; k++) begin
        cal_in = start + (target - start) * k / RISE_STEPS;
        #(RISE / RISE_STEPS);
      end
    end else if (target < start) begin
      for (int k = 1; k <= FALL_STEPS; k++) begin
        cal_in = start + (target - start) * k / FALL_STEPS;
        #(FALL / FALL_STEPS);
      end
    end
  end
endmodule
