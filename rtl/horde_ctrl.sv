module horde_ctrl #(
    parameter int SETTLE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       arm,
    input  logic       trig,
    input  logic       higher,
    input  logic       out,
    output logic       droop_done,
    output logic       ready,
    output logic       timeout,
    output logic [7:0] code,
    output logic       cap_en,
    output logic       sar,
    output logic       sample,
    output logic       conv
);

    typedef enum logic [2:0] {
        IDLE,
        CAPTURE,
        HANDOVER,
        SETTLE,
        CONVERT
    } state_t;

    state_t      state;
    logic [1:0]  arm_sync;
    logic        arm_seen;
    logic [9:0]  cycles;
    logic [2:0]  bit_index;
    logic        trial;
    logic        trig_low;
    logic        trig_seen;
    logic        counting;
    logic        start;
    logic [1:0]  run_rise;
    logic [1:0]  run_fall;
    logic        done_rise;
    logic        done_fall;
    logic        settle_end;
    logic        en_conv;
    logic        en_count;
    logic        en_run;
    logic        gclk_conv;
    logic        gclk_count;
    logic        gclk_run;
    logic        gclk_run_fall;

    // arm synchroniser and edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            arm_sync <= 2'b00;
            arm_seen <= 1'b0;
        end else begin
            arm_sync <= {arm_sync[0], arm};
            arm_seen <= arm_sync[1];
        end
    end

    assign start = (state == IDLE) && enable && arm_sync[1] && !arm_seen;
    assign droop_done = done_rise | done_fall;
    assign counting = (state == CAPTURE) && trig_seen;
    assign settle_end = (state == SETTLE) && (cycles == 10'(SETTLE_CYCLES - 1));
    // the SAR pair is strobed only on the falling edges inside conv
    assign conv = trial;

    // clock gates; the synchronous clears on start and !enable pass every gate
    assign en_conv  = settle_end || (state == CONVERT) || start || !enable;
    assign en_count = (state == CAPTURE) || (state == HANDOVER) || (state == SETTLE) || start || !enable;
    assign en_run   = counting || start || !enable;

    horde_ctrl_cg cg_conv (.clk(clk), .en(en_conv), .gclk(gclk_conv));
    horde_ctrl_cg cg_count (.clk(clk), .en(en_count), .gclk(gclk_count));
    horde_ctrl_cg cg_run (.clk(clk), .en(en_run), .gclk(gclk_run));
    horde_ctrl_cg_fall cg_run_fall (.clk(clk), .en(en_run), .gclk(gclk_run_fall));

    // successive higher slots, counted on both edges
    always_ff @(posedge gclk_run or negedge rst_n) begin
        if (!rst_n) begin
            run_rise  <= 2'd0;
            done_rise <= 1'b0;
        end else if (start || !enable) begin
            run_rise  <= 2'd0;
            done_rise <= 1'b0;
        end else if (counting && higher) begin
            run_rise  <= (run_fall == 2'd3) ? 2'd3 : run_fall + 2'd1;
            if (run_fall == 2'd2) done_rise <= 1'b1;
        end else begin
            run_rise <= 2'd0;
        end
    end

    // gclk_run_fall rises on the falling clk edges
    always_ff @(posedge gclk_run_fall or negedge rst_n) begin
        if (!rst_n) begin
            run_fall  <= 2'd0;
            done_fall <= 1'b0;
        end else if (start || !enable) begin
            run_fall  <= 2'd0;
            done_fall <= 1'b0;
        end else if (counting && higher) begin
            run_fall  <= (run_rise == 2'd3) ? 2'd3 : run_rise + 2'd1;
            if (run_rise == 2'd2) done_fall <= 1'b1;
        end else begin
            run_fall <= 2'd0;
        end
    end

    // bottom-plate sampling ends on a falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sample <= 1'b1;
        else        sample <= (state != CONVERT);
    end

    // state and modes, every clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            cap_en <= 1'b0;
            sar    <= 1'b0;
        end else if (!enable) begin
            state  <= IDLE;
            cap_en <= 1'b0;
            sar    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state  <= CAPTURE;
                        cap_en <= 1'b1;
                    end
                end

                CAPTURE: begin
                    if (droop_done) begin
                        state <= HANDOVER;
                        sar   <= 1'b1;
                    end else if (cycles == 10'd1023) begin
                        if (trig_seen) begin
                            state <= HANDOVER;
                            sar   <= 1'b1;
                        end else begin
                            state  <= IDLE;
                            cap_en <= 1'b0;
                        end
                    end
                end

                // sar rises a cycle before cap_en falls, so the timing never sees idle
                HANDOVER: begin
                    state  <= SETTLE;
                    cap_en <= 1'b0;
                end

                SETTLE: begin
                    if (settle_end) state <= CONVERT;
                end

                CONVERT: begin
                    if (trial && bit_index == 3'd0) begin
                        state <= IDLE;
                        sar   <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // capture and settle counters, clocked in capture, handover and settle
    always_ff @(posedge gclk_count or negedge rst_n) begin
        if (!rst_n) begin
            cycles    <= '0;
            trig_low  <= 1'b0;
            trig_seen <= 1'b0;
            timeout   <= 1'b0;
        end else if (!enable || start) begin
            cycles    <= '0;
            trig_low  <= 1'b0;
            trig_seen <= 1'b0;
            timeout   <= 1'b0;
        end else begin
            case (state)
                // trig counts only after it has been seen low since arm
                CAPTURE: begin
                    cycles <= cycles + 10'd1;
                    if (!trig) trig_low <= 1'b1;
                    if (trig && trig_low && !trig_seen) begin
                        trig_seen <= 1'b1;
                        cycles    <= '0;
                    end
                    if (!droop_done && cycles == 10'd1023) timeout <= 1'b1;
                end

                HANDOVER: cycles <= '0;

                SETTLE: cycles <= cycles + 10'd1;

                default: ;
            endcase
        end
    end

    // SAR register, clocked at the end of settle and in conversion
    always_ff @(posedge gclk_conv or negedge rst_n) begin
        if (!rst_n) begin
            bit_index <= '0;
            trial     <= 1'b0;
            ready     <= 1'b0;
            code      <= '0;
        end else if (!enable) begin
            trial <= 1'b0;
            ready <= 1'b0;
            code  <= '0;
        end else if (start) begin
            ready <= 1'b0;
            code  <= '0;
        end else if (settle_end) begin
            bit_index <= 3'd7;
            trial     <= 1'b0;
        end else if (state == CONVERT) begin
            // set a bit, fire on the falling edge, read on the next rising edge
            if (!trial) begin
                if (!sample) begin
                    code[bit_index] <= 1'b1;
                    trial           <= 1'b1;
                end
            end else begin
                if (out) code[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                    ready <= 1'b1;
                    trial <= 1'b0;
                end else begin
                    code[bit_index - 3'd1] <= 1'b1;
                    bit_index              <= bit_index - 3'd1;
                end
            end
        end
    end

endmodule

// Clock gate of posedge registers: a latch open while clk is low and an and2. The kit's
// clock-gate cells give GCLK only as a state_function, which the co-simulated view cannot map.
module horde_ctrl_cg (
    input  logic clk,
    input  logic en,
    output logic gclk
);

    logic en_l;

    always_latch begin
        if (!clk) en_l = en;
    end

    assign gclk = clk & en_l;

endmodule

// mirror gate for falling-edge registers: latch open while clk is high, gclk rises as clk falls
module horde_ctrl_cg_fall (
    input  logic clk,
    input  logic en,
    output logic gclk
);

    logic en_l;

    always_latch begin
        if (clk) en_l = en;
    end

    assign gclk = !clk & en_l;

endmodule
