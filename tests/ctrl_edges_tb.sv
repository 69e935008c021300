`timescale 1ns / 1ps

module ctrl_edges_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       arm = 1'b0;
    logic       trig = 1'b0;
    logic       higher = 1'b0;
    logic       out = 1'b0;
    logic       droop_done, ready, timeout, cap_en, sar, sample, conv;
    logic [7:0] code;

    horde_ctrl dut (.*);

    always #10 clk = ~clk;

    // rail: a V from 1.0 V to vmin at t_min
    real t_fall = 0.0;
    real t_min = 0.0;
    real t_end = 0.0;
    real v_min = 1.0;

    function automatic real rail(input real t);
        if (t <= t_fall) return 1.0;
        if (t <= t_min) return 1.0 - (1.0 - v_min) * (t - t_fall) / (t_min - t_fall);
        if (t <= t_end) return v_min + (1.0 - v_min) * (t - t_min) / (t_end - t_min);
        return 1.0;
    endfunction

    // bench DLDO flag, registered on rising edges
    always @(posedge clk) trig <= #0.2 (rail($realtime) < 0.975);

    // capture slots: the non-holder samples at every edge, the decision lands 3 ns later
    real held;
    logic holder_a;
    real sampled;

    always @(posedge cap_en) begin
        holder_a = 1'b1;
        held = rail($realtime);
    end

    always @(clk) begin
        if (cap_en && !sar) begin
            sampled = rail($realtime);
            #3;
            if (cap_en && !sar) begin
                if (sampled < held) begin
                    held = sampled;
                    holder_a = !holder_a;
                    higher = 1'b0;
                end else begin
                    higher = 1'b1;
                end
            end
        end
    end

    // SAR comparator, strobed on the falling edges inside conv as capture_timing does
    int strobes = 0;
    always @(negedge clk) begin
        if (sar && conv) begin
            out <= #2.5 (code * 0.004 > held);
            strobes++;
        end
    end

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // conv and every gate's latched enable change only while no edge of theirs can come
    int edge_faults = 0;
    always @(conv) if (rst_n && !clk) edge_faults++;
    always @(dut.cg_conv.en_l) if (rst_n && clk) edge_faults++;
    always @(dut.cg_count.en_l) if (rst_n && clk) edge_faults++;
    always @(dut.cg_run.en_l) if (rst_n && clk) edge_faults++;
    always @(dut.cg_run_fall.en_l) if (rst_n && !clk) edge_faults++;
    // a gated clock rises and falls only with its clk edge
    always @(posedge dut.gclk_conv) if (!clk) edge_faults++;
    always @(negedge dut.gclk_conv) if (clk) edge_faults++;
    always @(posedge dut.gclk_count) if (!clk) edge_faults++;
    always @(negedge dut.gclk_count) if (clk) edge_faults++;
    always @(posedge dut.gclk_run) if (!clk) edge_faults++;
    always @(negedge dut.gclk_run) if (clk) edge_faults++;
    always @(posedge dut.gclk_run_fall) if (clk) edge_faults++;
    always @(negedge dut.gclk_run_fall) if (!clk) edge_faults++;

    // gated clock edges where their registers idle
    int idle_edges = 0;
    always @(posedge dut.gclk_conv) if (cap_en && !sar) idle_edges++;
    always @(posedge dut.gclk_count) if (sar && !sample && enable) idle_edges++;
    always @(posedge dut.gclk_run) if (sar && enable) idle_edges++;
    always @(posedge dut.gclk_run_fall) if (sar && enable) idle_edges++;

    // strobes from the DAC's sampling to ready
    task automatic conversion(input string name);
        int first;
        @(negedge sample);
        first = strobes;
        check(!conv, {name, ": conv low as the DAC samples"});
        @(posedge ready);
        check(strobes - first == 8, $sformatf("%s: %0d SAR strobes between sampling and ready", name, strobes - first));
        check(!conv, {name, ": conv low with ready"});
    endtask
    real t_done;

    task automatic capture(input real fall_at, input real min_at, input real vmin, input string name);
        t_fall = fall_at;
        t_min = min_at;
        t_end = min_at + 400.0;
        v_min = vmin;
        wait (droop_done || timeout);
        t_done = $realtime;
        if (!droop_done) begin
            $display("FAIL %s: timeout before droop_done", name);
            failures++;
        end else if (t_done < t_min || t_done > t_min + 50.0 + 1.0) begin
            $display("FAIL %s: droop_done %0.2f ns after the minimum", name, t_done - t_min);
            failures++;
        end else begin
            $display("pass %s: droop_done %0.2f ns after the minimum", name, t_done - t_min);
        end
        conversion(name);
        if (code != $rtoi(held / 0.004)) begin
            $display("FAIL %s: code %0d for held %0.4f V", name, code, held);
            failures++;
        end
    endtask

    task automatic arm_at(input real t);
        #(t - $realtime);
        arm = 1'b1;
        @(posedge cap_en);
        #5 arm = 1'b0;
    endtask

    initial begin
        #35 rst_n = 1'b1;
        enable = 1'b1;

        // minimum just after a rising edge (rising edges at 10 + 20k ns)
        arm_at(200.0);
        capture(400.0, 530.5, 0.80, "minimum after a rising edge");

        // minimum just after a falling edge
        arm_at(2000.0);
        capture(2200.0, 2320.5, 0.72, "minimum after a falling edge");

        // armed while the flag is still high from an earlier droop: the recovering rail is no droop
        t_fall = 3600.0;
        t_min = 3700.0;
        t_end = 4300.0;
        v_min = 0.90;
        arm_at(3800.0);
        #(4700.0 - $realtime);
        if (droop_done || ready) begin
            $display("FAIL armed while trig high: capture ended on the recovering rail");
            failures++;
        end else begin
            $display("pass armed while trig high: no capture on the recovering rail");
        end
        capture(4800.0, 4950.5, 0.70, "next droop after arming while trig high");

        // no flag within 1024 cycles
        arm_at(6000.0);
        t_fall = 1.0e9;
        t_min = 2.0e9;
        wait (timeout);
        if (ready || droop_done) begin
            $display("FAIL no trig: conversion after a timeout without trig");
            failures++;
        end else begin
            $display("pass no trig: timeout after %0.0f ns", $realtime - 6000.0);
        end

        // enable low in conversion clears the code and every flag, then a capture runs
        arm_at(28000.0);
        t_fall = 28200.0;
        t_min = 28330.5;
        t_end = 28730.5;
        v_min = 0.85;
        @(negedge sample);
        repeat (3) @(posedge clk);
        #2 enable = 1'b0;
        repeat (2) @(posedge clk);
        #2;
        check(code == 8'd0 && !ready && !conv && !sar && !cap_en && !droop_done && !timeout,
              $sformatf("disable in conversion: code %0d ready %b conv %b sar %b", code, ready, conv, sar));
        enable = 1'b1;
        arm_at(30000.0);
        capture(30200.0, 30330.5, 0.76, "capture after a disable");

        check(edge_faults == 0, $sformatf("%0d gate enables or gated clock edges off their clk phase", edge_faults));
        check(idle_edges == 0, $sformatf("%0d gated clock edges in idle register states", idle_edges));
        $display("%0d failed", failures);
        $finish;
    end

    initial begin
        #100000;
        $display("FAIL: bench timed out");
        $display("%0d failed", failures + 1);
        $finish;
    end

endmodule
