`timescale 1ns / 1ps

// reset sinks of the core: sink 1 drains the input, sink 2 the summing node.
// In the slow end a tenth-size device of each runs alone.
module sinks (
    input  logic sink_en,
    input  logic slow,
    input  real  i_res1,
    input  real  i_res1_slow,
    input  real  i_res2,
    input  real  i_res2_slow,
    output real  i_sink1,
    output real  i_sink2
);
  always @* begin
    i_sink1 = !sink_en ? 0.0 : slow ? i_res1_slow : i_res1;
    i_sink2 = !sink_en ? 0.0 : slow ? i_res2_slow : i_res2;
  end
endmodule
