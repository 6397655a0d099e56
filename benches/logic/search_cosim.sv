`timescale 1ns / 1ps

// d_cosim hands over the first bit of each bracketed vector in the deck as
// the most significant one
module search_cosim (
    input  logic [2:0] from_bench,
    output logic [8:0] to_bench
);
  localparam real PERIOD = 100.0;  // ns, 10 MHz

  logic clk = 1'b0;
  logic rst_n, start, cmp_out;
  logic done, hold_en, cmp_en, cal_base, cal_fire;
  logic [3:0] trim;

  assign {rst_n, start, cmp_out} = from_bench;
  assign to_bench = {done, trim, hold_en, cmp_en, cal_base, cal_fire};

  // the clock stays inside, so that ngspice's step is not held to its edges
  always #(PERIOD / 2) clk = !clk;

  cal_search search (
      .clk, .rst_n, .start, .cmp_out, .done, .trim, .hold_en, .cmp_en, .cal_base, .cal_fire);

  // each decision as the logic took it, read after its clock edge
  always @(negedge cmp_en)
    if (rst_n === 1'b1)
      #1 $display("search decision trial code %0d code %0d at %0.1f ns",
                  search.code | search.trial, search.code, $realtime);

  always @(posedge done)
    #1 $display("search done code %0d at %0.1f ns", trim, $realtime);
endmodule
