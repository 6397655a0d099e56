`timescale 1ns/1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'bx;
    logic       cmp_out = 1'bx;
    logic       done;
    logic [3:0] trim;
    logic       hold_en;
    logic       cmp_en;
    logic       cal_base;
    logic       cal_fire;
    logic [8:0] unknown = '0;
    logic       checking = 1'b0;

    cal_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cmp_out(cmp_out),
        .done(done),
        .trim(trim),
        .hold_en(hold_en),
        .cmp_en(cmp_en),
        .cal_base(cal_base),
        .cal_fire(cal_fire)
    );

    always #50 clk = ~clk;

    task automatic sample;
        unknown = unknown | {$isunknown(done), $isunknown(trim[3]), $isunknown(trim[2]),
                             $isunknown(trim[1]), $isunknown(trim[0]), $isunknown(hold_en),
                             $isunknown(cmp_en), $isunknown(cal_base), $isunknown(cal_fire)};
    endtask

    // every output bit, away from the clock edge
    always @(negedge clk) begin
        if (checking)
            sample();
    end

    initial begin
        #1 rst_n = 1'b0;

        // an asynchronous reset clears the outputs before any clock edge
        #9;
        sample();
        checking = 1'b1;
        repeat (5) @(posedge clk);

        // release between edges, inputs still unknown
        #20 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        #20;
        start = 1'b0;
        cmp_out = 1'b0;
        repeat (5) @(posedge clk);

        // run into the first steps of a search
        #20 start = 1'b1;
        repeat (60) @(posedge clk);

        #60 $display("reset_unknowns = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
