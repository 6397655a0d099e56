`timescale 1ns / 1ps

// calibration search around the channel model, at one parameter set.
//   +mode=search  runs one search and prints the code it finds and the count
//                 of its failed checks; with +record,
//                 after the sweep of every code, and each comparison
//   +mode=check   sweeps every code on the model, runs the search, a start
//                 during a search and a reset in the middle of one, and
//                 prints each failed check and their count
module search_tb;
  localparam real PERIOD = 100.0;    // ns, 10 MHz
  localparam real CODE_STEP = 1.0;   // allowed distance from the best code

  // the search's own sequence, as the channel must see it
  localparam real SPACING = 100.0;   // cal_base to cal_fire
  localparam real MIN_FALL = 50e3;   // cal_in's fall before the next injection
  localparam real MIN_SEARCH = 400e3;
  localparam real MAX_SEARCH = 600e3;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic done, hold_en, cmp_en, cal_base, cal_fire, cmp_out, busy;
  logic [3:0] trim;

  // bench-driven injections for the sweep
  logic sweep = 1'b0;
  logic [3:0] sweep_code;
  logic sweep_hold, sweep_cmp, sweep_base, sweep_fire;

  real cal_in, csp_out, aux_out;
  real i_strip = 0.0;
  integer failures = 0;

  always #(PERIOD / 2) clk = !clk;

  cal_search u_search (
      .clk, .rst_n, .start, .cmp_out, .done, .trim, .hold_en, .cmp_en, .cal_base, .cal_fire);

  pulser u_pulser (
      .cal_base(sweep ? sweep_base : cal_base), .cal_fire(sweep ? sweep_fire : cal_fire), .cal_in);

  channel_model dut (
      .i_strip, .cal_in, .trim(sweep ? sweep_code : trim), .hold_en(sweep ? sweep_hold : hold_en),
      .cmp_en(sweep ? sweep_cmp : cmp_en), .csp_out, .aux_out, .cmp_out, .busy);

  task automatic fail(input string what);
    failures += 1;
    $display("failed: %0s at %0t", what, $realtime);
  endtask

  // exhaustive sweep: the calibration pair at every code, as the search injects it
  real difference[0:15];
  integer best;

  task automatic pair(input integer code);
    sweep_code = code;
    #2000.0;
    sweep_hold = 1'b1;
    #PERIOD sweep_fire = 1'b1;
    #(30 * PERIOD);
    sweep_hold = 1'b0;
    sweep_fire = 1'b0;
    #(600 * PERIOD);
    sweep_cmp = 1'b1;
    #PERIOD sweep_base = 1'b1;
    #PERIOD sweep_fire = 1'b1;
    #(30 * PERIOD);
    difference[code] = dut.u_hold.held2 - dut.u_hold.held1 - dut.hold_offset;
    sweep_cmp = 1'b0;
    sweep_base = 1'b0;
    sweep_fire = 1'b0;
    #(600 * PERIOD);
  endtask

  task automatic exhaustive;
    real smallest;
    sweep = 1'b1;
    {sweep_hold, sweep_cmp, sweep_base, sweep_fire} = '0;
    for (int code = 0; code < 16; code++) pair(code);
    sweep = 1'b0;
    best = 0;
    smallest = 1e9;
    for (int code = 0; code < 16; code++) begin
      $display("difference_c%0d_mv = %.4f", code, 1e3 * difference[code]);
      if (difference[code] < smallest && difference[code] > -smallest) begin
        smallest = difference[code] < 0.0 ? -difference[code] : difference[code];
        best = code;
      end
    end
    $display("best_code = %0d", best);
  endtask

  // one search from a start pulse to done, with the sequence watched
  real started, finished;
  integer fires, bases, strobes_hold, strobes_compare;
  real last_fall, base_rise;
  logic watching = 1'b0;

  always @(posedge cal_base) if (watching) begin
    bases += 1;
    base_rise = $realtime;
    if ($realtime - last_fall < MIN_FALL) fail("cal_base rose before cal_in had fallen");
  end

  always @(posedge cal_fire) if (watching) begin
    fires += 1;
    if (cal_base) begin
      if ($realtime - base_rise != SPACING) fail("cal_fire not 0.1 us after cal_base");
    end else if ($realtime - last_fall < MIN_FALL) fail("cal_fire rose before cal_in had fallen");
  end

  always @(negedge cal_fire) if (watching) begin
    last_fall = $realtime;
    if (cal_base) fail("cal_base outlived cal_fire");
  end

  always @(posedge dut.strobe) if (watching) begin
    if (hold_en && !cmp_en && !cal_base) strobes_hold += 1;
    else if (cmp_en && !hold_en && cal_base) strobes_compare += 1;
    else fail("read strobe with the wrong enables");
  end

  always @(trim) if (watching && (cal_fire || cal_base)) fail("trim changed during an injection");

  task automatic search(output integer code);
    fires = 0;
    bases = 0;
    strobes_hold = 0;
    strobes_compare = 0;
    last_fall = -1e9;
    watching = 1'b1;
    @(negedge clk) start = 1'b1;
    started = $realtime;
    #(3 * PERIOD) start = 1'b0;
    #(4 * PERIOD);
    if (done !== 1'b0) fail("done high during the search");
    @(posedge done);
    finished = $realtime;
    watching = 1'b0;
    code = trim;
    if (fires != 8 || bases != 4) fail($sformatf("%0d fires and %0d baselines, not 8 and 4", fires, bases));
    if (strobes_hold != 4 || strobes_compare != 4)
      fail($sformatf("%0d held and %0d compared flat-tops, not 4 and 4", strobes_hold, strobes_compare));
    if (finished - started < MIN_SEARCH || finished - started > MAX_SEARCH)
      fail($sformatf("search took %.1f us", (finished - started) / 1e3));
    #(20 * PERIOD);
    if ({hold_en, cmp_en, cal_base, cal_fire} !== 4'b0000) fail("enables left high after done");
    if (trim !== code || done !== 1'b1) fail("code or done moved after the search");
  endtask

  task automatic reset_pulse;
    rst_n = 1'b0;
    #1.0;
    if (trim !== 4'b1000 || done !== 1'b0 || {hold_en, cmp_en, cal_base, cal_fire} !== 4'b0000)
      fail("outputs not at their reset values while rst_n is low");
    #(5 * PERIOD) rst_n = 1'b1;
    #(5 * PERIOD);
  endtask

  // the calibration record: each comparison of the search
  always @(posedge dut.compare) if ($test$plusargs("record") && !sweep) begin
    #1.0;
    $display("compare at %.1f us: trim %0d, held %.6f and %.6f V, difference %.4f mV, cmp_out %b",
             $realtime / 1e3, trim, dut.u_hold.held1, dut.u_hold.held2,
             1e3 * (dut.u_hold.held2 - dut.u_hold.held1 - dut.hold_offset), cmp_out);
  end

  string mode;
  integer found, again, restarted;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "check";
    #10.0 reset_pulse();
    #(1000 * PERIOD);

    if (mode == "search") begin
      if ($test$plusargs("record")) begin
        exhaustive();
        #(100 * PERIOD);
      end
      search(found);
      $display("code = %0d", found);
      $display("failures = %0d", failures);
      $finish;
    end

    exhaustive();
    #(100 * PERIOD);

    search(found);
    $display("search_code = %0d", found);
    if (found - best > CODE_STEP || best - found > CODE_STEP)
      fail($sformatf("search found %0d, the model's best is %0d", found, best));

    // start again during a search: ignored, same code, same length
    fork
      search(again);
      begin
        #(200e3);
        @(negedge clk) start = 1'b1;
        #(3 * PERIOD) start = 1'b0;
      end
    join
    if (again != found) fail($sformatf("start during the search moved the code from %0d to %0d", found, again));

    // rst_n in the middle of a search, then a whole search
    fork
      begin
        @(negedge clk) start = 1'b1;
        #(3 * PERIOD) start = 1'b0;
      end
      begin
        #(300e3);
        reset_pulse();
      end
    join
    if (done !== 1'b0) fail("done high after a reset in the middle of a search");
    search(restarted);
    if (restarted != found) fail($sformatf("search after a reset found %0d, not %0d", restarted, found));

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(20e6);
    $display("failed: time limit of the bench");
    $display("failures = %0d", failures + 1);
    $fatal(1, "search_tb: time limit");
  end
endmodule
