`timescale 1ns / 1ps

// elkora.seq_bench reads the lines that start with "fail:" and the last line,
// "summary: checks = C, failures = F"
module seq_bench;

    logic       clk = 1'b0;
    logic       rst_n, enable;
    logic [5:0] wake_cycles;
    wire        en_bias, en_buf, ready;

    elkora_seq dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .wake_cycles(wake_cycles),
        .en_bias(en_bias), .en_buf(en_buf), .ready(ready)
    );

    int   edges, count;
    logic near;

    seq_model model (
        .clk(clk), .rst_n(rst_n), .enable(enable), .wake_cycles(wake_cycles),
        .edges(edges), .count(count), .near(near)
    );

    int      checks = 0, failures = 0;
    string   phase = "power-up";
    bit      clk_run = 1'b1, watch = 1'b0;
    int      clk_edges = 0;
    realtime t_bias, t_buf, t_ready;
    logic [2:0] lags = 3'b010;

    // counts below the floor are raised to it
    localparam int FLOOR = 17;

    int      table_cycles[9] = '{0, 1, 2, 3, FLOOR - 1, FLOOR, FLOOR + 1, 25, 63};
    realtime offsets[13] = '{0.0, 0.001, 0.01, 0.1, 1.0, 100.0, 300.0, 600.0, 900.0,
                             999.0, 999.9, 999.99, 999.999};

    // a stopped clock holds its level
    initial forever begin
        #500;
        if (clk_run)
            clk = ($time / 500) % 2;
    end

    always @(posedge clk) clk_edges++;
    always @(posedge en_bias) t_bias = $realtime;
    always @(posedge en_buf) t_buf = $realtime;
    always @(posedge ready) t_ready = $realtime;

    task automatic check(input string what, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("fail: %0.3f ns, %s: %s (en_bias %b, en_buf %b, ready %b)",
                     $realtime, phase, what, en_bias, en_buf, ready);
        end
    endtask

    function automatic logic [2:0] expected(input int n);
        return {n >= 2, n >= 5, n >= count + 2};
    endfunction

    // icarus 13 gives $isunknown of any concatenation as 1, so the bits go through an argument
    function automatic bit known(input logic [2:0] bits);
        return (^bits) !== 1'bx;
    endfunction

    // lags of -1, 0 and +1 edge as bits 0, 1 and 2; only a rise near an edge allows the outer ones,
    // and the first samples that tell them apart fix the lag for the rest of that wake
    always @(near) lags = near ? 3'b111 : 3'b010;

    task automatic compare();
        logic [2:0] seen, keep;
        seen = {en_bias, en_buf, ready};
        keep = 3'b000;
        for (int d = -1; d <= 1; d++)
            if (lags[d + 1] && expected(edges + d < 0 ? 0 : edges + d) === seen)
                keep[d + 1] = 1'b1;
        check($sformatf("outputs against the model after %0d edges, which gives %b", edges, expected(edges)),
              keep != 3'b000);
        if (keep != 3'b000)
            lags = keep;
    endtask

    initial begin
        #250;
        forever begin
            if (watch)
                compare();
            #500;
        end
    end

    // from 100 ns after power-up to the end, an unknown or floating output is a failure
    always @(en_bias, en_buf, ready)
        if (watch)
            check("no unknown or floating output", known({en_bias, en_buf, ready}));

    task automatic after_edge(input realtime offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic cleared_at_once(input string what);
        int edges_then;
        edges_then = clk_edges;
        #1;
        check({what, ": outputs cleared without a clock edge"},
              {en_bias, en_buf, ready} === 3'b000 && clk_edges == edges_then);
    endtask

    // rst_n or enable rises offset after a rising edge with the other one high; the outputs are checked
    // against the model all along, and here for the latency from the rise and the spacing of en_buf
    // and ready after en_bias; enable drops 400 ns after an edge once ready has been high a cycle
    task automatic wake(input string name, input int cycles, input realtime offset, input bit by_reset);
        realtime rise, first, lag_ns;
        int n;
        phase = name;
        wake_cycles = cycles;
        n = (cycles == 0) ? 25 : (cycles < FLOOR ? FLOOR : cycles);
        after_edge(offset);
        if (by_reset)
            rst_n = 1'b1;
        else
            enable = 1'b1;
        rise = $realtime;
        t_bias = -1.0;
        t_buf = -1.0;
        t_ready = -1.0;
        repeat (n + 3) @(posedge clk);
        #400;
        check("ready high", ready === 1'b1);
        // the second rising edge at or after the rise, or one edge either way when the rise is near one
        first = 500.0 + 1000.0 * $ceil((rise - 500.0) / 1000.0);
        lag_ns = t_bias - (first + 1000.0);
        check($sformatf("en_bias %0.3f ns after the rise", t_bias - rise),
              t_bias >= 0.0 && ($abs(lag_ns) < 0.01 || (near && $abs($abs(lag_ns) - 1000.0) < 0.01)));
        check("en_buf three cycles after en_bias", t_buf >= 0.0 && $abs(t_buf - t_bias - 3000.0) < 0.01);
        check($sformatf("ready %0d cycles after en_bias", n),
              t_ready >= 0.0 && $abs(t_ready - t_bias - 1000.0 * n) < 0.01);
        enable = 1'b0;
        cleared_at_once("enable low");
        repeat (2) @(posedge clk);
    endtask

    initial begin
        // inputs are unknown until the supplies are up at 10 ns
        rst_n = 1'bx;
        enable = 1'bx;
        wake_cycles = 6'bx;
        #10;
        rst_n = 1'b0;
        enable = 1'b1;
        wake_cycles = 6'd0;
        #90;
        watch = 1'b1;
        check("outputs low after power-up with rst_n low", {en_bias, en_buf, ready} === 3'b000);
        repeat (2) @(posedge clk);

        wake("reset released with enable high, wake_cycles 0", 0, 300.0, 1'b1);
        foreach (table_cycles[i])
            wake($sformatf("wake_cycles %0d", table_cycles[i]), table_cycles[i], 300.0, 1'b0);

        // enable dropped mid-count with clk high, then in the synchroniser with clk low
        phase = "enable dropped mid-count";
        wake_cycles = 6'd25;
        after_edge(300.0);
        enable = 1'b1;
        repeat (10) @(posedge clk);
        #400 enable = 1'b0;
        cleared_at_once("enable dropped with clk high");
        repeat (3) @(posedge clk);
        phase = "enable dropped in the synchroniser";
        after_edge(300.0);
        enable = 1'b1;
        @(posedge clk);
        #700 enable = 1'b0;
        cleared_at_once("enable dropped with clk low");
        repeat (3) @(posedge clk);

        // a 100 ns drop of enable mid-count clears, and the wake starts again from its rise
        phase = "short drop of enable";
        after_edge(300.0);
        enable = 1'b1;
        repeat (12) @(posedge clk);
        #200 enable = 1'b0;
        cleared_at_once("enable dropped for 100 ns");
        #99;
        enable = 1'b1;
        repeat (28) @(posedge clk);
        #400 check("ready high after the wake restarted", ready === 1'b1);
        enable = 1'b0;
        repeat (2) @(posedge clk);

        // rst_n asserted mid-count and in the synchroniser, each followed by a whole wake from its release
        phase = "rst_n asserted mid-count";
        after_edge(300.0);
        enable = 1'b1;
        repeat (12) @(posedge clk);
        #600 rst_n = 1'b0;
        cleared_at_once("rst_n low mid-count");
        repeat (2) @(posedge clk);
        wake("rst_n released after a mid-count reset", 25, 300.0, 1'b1);
        phase = "rst_n asserted in the synchroniser";
        after_edge(300.0);
        enable = 1'b1;
        @(posedge clk);
        #100 rst_n = 1'b0;
        cleared_at_once("rst_n low in the synchroniser");
        repeat (2) @(posedge clk);
        check("outputs low through the reset", {en_bias, en_buf, ready} === 3'b000);
        wake("rst_n released after a reset in the synchroniser", 3, 600.0, 1'b1);

        // the clock stopped low and stopped high, enable dropped while it is stopped
        for (int high = 0; high < 2; high++) begin
            int stopped_edges;
            phase = high ? "clock stopped high" : "clock stopped low";
            wake_cycles = 6'd3;
            after_edge(300.0);
            enable = 1'b1;
            repeat (FLOOR + 3) @(posedge clk);
            check("ready high before the clock stops", ready === 1'b1);
            #(high ? 200.0 : 700.0) clk_run = 1'b0;
            stopped_edges = clk_edges;
            #3000 enable = 1'b0;
            cleared_at_once("enable dropped with the clock stopped");
            #5000 check("outputs low with the clock stopped", {en_bias, en_buf, ready} === 3'b000);
            check("no clock edge while stopped", clk_edges == stopped_edges);
            // enable raised again while the clock is stopped: nothing moves until the clock runs
            enable = 1'b1;
            t_bias = -1.0;
            t_buf = -1.0;
            t_ready = -1.0;
            #3000 check("outputs low until the clock runs", {en_bias, en_buf, ready} === 3'b000);
            clk_run = 1'b1;
            repeat (FLOOR + 4) @(posedge clk);
            #400 check("ready high after the clock restarted", ready === 1'b1);
            check("en_buf three cycles after en_bias", $abs(t_buf - t_bias - 3000.0) < 0.01);
            check("ready at the floor count after en_bias", $abs(t_ready - t_bias - 1000.0 * FLOOR) < 0.01);
            enable = 1'b0;
            cleared_at_once("enable low after the restart");
            repeat (3) @(posedge clk);
        end

        // enable rising across the clock cycle, on the edge and a picosecond either side of it;
        // then rst_n released on and near the edge with enable high
        foreach (offsets[i])
            wake($sformatf("enable rising %0.3f ns after an edge", offsets[i]), 5, offsets[i], 1'b0);
        foreach (offsets[i]) begin
            if (i == 0 || i == 1 || i == 12) begin
                rst_n = 1'b0;
                enable = 1'b1;
                repeat (2) @(posedge clk);
                wake($sformatf("rst_n released %0.3f ns after an edge", offsets[i]), 5, offsets[i], 1'b1);
            end
        end

        phase = "end";
        #100;
        $display("summary: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end

    initial begin
        #5ms;
        $fatal(1, "seq_bench: time-out at %0.0f ns", $realtime);
    end

endmodule
