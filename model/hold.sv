`timescale 1ns / 1ps

// two held flat-tops and the StrongARM between them. hold_offset carries the
// comparator's offset and the difference of the two switches' pedestals, and
// the first capacitor droops while it waits for the second.
module hold (
    input  logic tick,
    input  real  dt,
    input  real  aux_out,
    input  logic capture1,
    input  logic capture2,
    input  logic compare,
    input  real  hold_offset,
    input  real  droop_rate,
    output logic cmp_out
);
  real held1, held2;

  always @(tick) held1 += droop_rate * dt;

  always @(posedge capture1) held1 = aux_out;
  always @(posedge capture2) held2 = aux_out;

  // cmp_out is high when the second flat-top lies above the first
  always @(posedge compare) cmp_out = held2 - held1 > hold_offset;

  task automatic rest(input real level);
    held1 = level;
    held2 = level;
    cmp_out = 1'b0;
  endtask
endmodule
