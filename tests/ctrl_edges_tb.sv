`timescale 1ns / 1ps

module ctrl_edges_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       arm = 1'b0;
    logic       trig = 1'b0;
    logic       higher = 1'b0;
    logic       out = 1'b0;
    logic       droop_done, ready, timeout, cap_en, sar, sample;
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

    // SAR comparator: out high when the trial code lies above the held value
    always @(negedge clk) begin
        if (sar && !sample) out <= #2.5 (code * 0.004 > held);
    end

    int failures = 0;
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
        wait (ready);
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

        $display("%0d passed, %0d failed", 5 - failures, failures);
        $finish;
    end

    initial begin
        #100000;
        $display("FAIL: bench timed out");
        $display("0 passed, 5 failed");
        $finish;
    end

endmodule
