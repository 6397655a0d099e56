`timescale 1ns / 1ps

// ctrl cell: the reset drives the sinks and SW_F; the arm opens SW_AUX, which
// closes after the time-out if no reset follows, or 1.0 us after the reset
// ends. The read strobe comes 0.6 us after the reset ends and holds the
// flat-top on the capacitor that hold_en or cmp_en selects.
module ctrl (
    input  logic arm,
    input  logic rst,
    input  logic hold_en,
    input  logic cmp_en,
    output logic sink_en,
    output logic fb_on,
    output logic aux_rst,
    output logic busy,
    output logic strobe,
    output logic capture1,
    output logic capture2,
    output logic compare
);
  localparam real DELAY = 2.0;       // ns, gates and level shifters
  localparam real TIMEOUT = 35.0;    // arm without a reset
  localparam real READ = 600.0;      // reset end to read strobe
  localparam real WIDTH = 20.0;      // read strobe
  localparam real CLOSE = 1000.0;    // reset end to SW_AUX closing
  localparam real FIRE = 10.0;       // compare pulse

  logic reset_seen;

  always @(rst) begin
    sink_en <= #(DELAY) rst;
    fb_on <= #(DELAY) !rst;
  end

  task automatic close_aux;
    aux_rst = 1'b1;
    busy = 1'b0;
  endtask

  always @(posedge arm) begin
    reset_seen = 1'b0;
    #(DELAY);
    aux_rst = 1'b0;
    busy = 1'b1;
    begin : time_out
      #(TIMEOUT - DELAY);
      if (!reset_seen) close_aux();
    end
  end

  always @(posedge rst) begin
    reset_seen = 1'b1;
    disable time_out;
    disable hold_timers;
  end

  always @(negedge rst) begin : hold_timers
    #(READ);
    strobe = 1'b1;
    capture1 = hold_en;
    capture2 = cmp_en;
    #(WIDTH);
    strobe = 1'b0;
    capture1 = 1'b0;
    capture2 = 1'b0;
    if (cmp_en) begin
      compare = 1'b1;
      #(FIRE) compare = 1'b0;
    end
    #(CLOSE - READ - WIDTH - (cmp_en ? FIRE : 0.0));
    close_aux();
  end

  task automatic rest;
    sink_en = 1'b0;
    fb_on = 1'b1;
    aux_rst = 1'b1;
    busy = 1'b0;
    strobe = 1'b0;
    capture1 = 1'b0;
    capture2 = 1'b0;
    compare = 1'b0;
    reset_seen = 1'b0;
  endtask
endmodule
