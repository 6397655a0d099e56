`timescale 1ns / 1ps

// one event on the model: +q1 pC at 0.4 us, an optional baseline of +q0 pC
// +lead us earlier, trim +code. Prints the flat-top as the benches measure it.
module event_tb;
  real i_baseline, i_event, i_strip, cal_in;
  real q1, q0, lead, quiet, held;
  integer code;
  logic [3:0] trim;
  real csp_out, aux_out;
  logic cmp_out, busy;

  assign i_strip = i_baseline + i_event;

  channel_model dut (
      .i_strip, .cal_in, .trim, .hold_en(1'b0), .cmp_en(1'b0), .csp_out, .aux_out, .cmp_out,
      .busy);
  strip u_baseline (.i_strip(i_baseline));
  strip u_event (.i_strip(i_event));

  initial begin
    cal_in = 0.0;
    if (!$value$plusargs("q1=%f", q1)) q1 = 10.0;
    if (!$value$plusargs("q0=%f", q0)) q0 = 0.0;
    if (!$value$plusargs("lead=%f", lead)) lead = 0.1;
    if (!$value$plusargs("code=%d", code)) code = 8;
    trim = code;

    if (q0 > 0.0) begin
      #(400.0 - 1e3 * lead);
      u_baseline.fire(q0 * 1e-12);
      #(1e3 * lead - 50.0 - 2.0);
    end else #398.0;
    quiet = aux_out;
    #2.0;
    u_event.fire(q1 * 1e-12);

    @(posedge dut.strobe);
    held = aux_out;
    $display("ft_v = %.9e", held - quiet);
    $display("deflection_v = %.9e", dut.v_q - dut.u_csp.csp_out);
    $finish;
  end

  // csp_out's deflection just before the event, for sizing a baseline
  initial begin
    #398.0;
    $display("q0_c = %.9e", dut.c_f * (dut.v_q - csp_out));
  end

  initial begin
    #20000.0;
    $fatal(1, "event_tb: no read strobe within 20 us");
  end
endmodule
