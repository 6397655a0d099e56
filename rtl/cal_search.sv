module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_out,
    output logic       done,
    output logic [3:0] trim,
    output logic       hold_en,
    output logic       cmp_en,
    output logic       cal_base,
    output logic       cal_fire
);

    // cycles of the 10 MHz clock
    localparam logic [9:0] SETTLE = 10'd20;  // sink 2 bias after a trim step, 2 us
    localparam logic [9:0] EVENT  = 10'd30;  // reset of 2 pC, read strobe and SW_AUX closing, 3 us
    localparam logic [9:0] FALL   = 10'd600; // cal_in falls over 50 us to keep the CSP off its upper rail

    typedef enum logic [3:0] {
        IDLE,
        SETTLING,
        ZERO_HOLD,
        ZERO_FIRE,
        ZERO_FALL,
        ONE_COMPARE,
        ONE_BASE,
        ONE_FIRE,
        ONE_FALL
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [9:0] count;
    logic [3:0] trial;
    logic [3:0] code;
    logic [1:0] start_sync;
    logic       start_last;
    logic [1:0] cmp_sync;

    // reset asserts at once and releases on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // input synchronisers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
            cmp_sync   <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
            cmp_sync   <= {cmp_sync[0], cmp_out};
        end
    end

    // search
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state    <= IDLE;
            count    <= '0;
            trial    <= '0;
            code     <= '0;
            done     <= 1'b0;
            trim     <= 4'b1000;
            hold_en  <= 1'b0;
            cmp_en   <= 1'b0;
            cal_base <= 1'b0;
            cal_fire <= 1'b0;
        end else begin
            if (count != 0)
                count <= count - 10'd1;

            case (state)
                IDLE: begin
                    // a level left high after a search must not start another
                    // the first bit also waits out a fall, since a reset during an
                    // injection leaves cal_in falling
                    if (start_sync[1] && !start_last) begin
                        state <= SETTLING;
                        count <= FALL + SETTLE - 10'd1;
                        trial <= 4'b1000;
                        code  <= 4'b0000;
                        trim  <= 4'b1000;
                        done  <= 1'b0;
                    end
                end

                SETTLING: begin
                    if (count == 0) begin
                        state   <= ZERO_HOLD;
                        hold_en <= 1'b1;
                    end
                end

                // 2 pC on a zero baseline, held on the first capacitor
                ZERO_HOLD: begin
                    state    <= ZERO_FIRE;
                    count    <= EVENT - 10'd1;
                    cal_fire <= 1'b1;
                end

                ZERO_FIRE: begin
                    if (count == 0) begin
                        state    <= ZERO_FALL;
                        count    <= FALL - 10'd1;
                        hold_en  <= 1'b0;
                        cal_fire <= 1'b0;
                    end
                end

                ZERO_FALL: begin
                    if (count == 0) begin
                        state  <= ONE_COMPARE;
                        cmp_en <= 1'b1;
                    end
                end

                // 2 pC on a 1 pC baseline, 0.1 us after it, compared with the first
                ONE_COMPARE: begin
                    state    <= ONE_BASE;
                    cal_base <= 1'b1;
                end

                ONE_BASE: begin
                    state    <= ONE_FIRE;
                    count    <= EVENT - 10'd1;
                    cal_fire <= 1'b1;
                end

                ONE_FIRE: begin
                    if (count == 0) begin
                        state    <= ONE_FALL;
                        count    <= FALL - 10'd1;
                        cmp_en   <= 1'b0;
                        cal_base <= 1'b0;
                        cal_fire <= 1'b0;
                        // a higher second flat-top means I_res2 is too large
                        if (!cmp_sync[1])
                            code <= code | trial;
                    end
                end

                ONE_FALL: begin
                    if (count == 0) begin
                        if (trial[0]) begin
                            state <= IDLE;
                            trim  <= code;
                            done  <= 1'b1;
                        end else begin
                            state <= SETTLING;
                            count <= SETTLE - 10'd1;
                            trial <= trial >> 1;
                            trim  <= code | (trial >> 1);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
