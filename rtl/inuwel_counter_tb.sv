// Test-mode counter testbench
`timescale 1ns/1ps

module inuwel_counter_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic shift = 1'b0;
    logic ro_n = 1'b0;
    logic ro_p = 1'b0;
    logic pd = 1'b0;
    logic osc_en, sdo, done, sync_n, sync_p, ro_off, ro_hold;

    realtime period_n = 2.7;
    realtime period_p = 2.9;
    realtime offset_n = 0.0;
    int edges_n = 0;
    int edges_p = 0;
    int failures = 0;

    inuwel_counter dut (.*);

    always #4 clk = ~clk;

    // rings that run only while enabled, with a selectable phase
    always begin
        wait (osc_en);
        #(offset_n);
        while (osc_en) begin
            #(period_n / 2) ro_n = 1'b1;
            #(period_n / 2) ro_n = 1'b0;
        end
    end

    always begin
        wait (osc_en);
        while (osc_en) begin
            #(period_p / 2) ro_p = 1'b1;
            #(period_p / 2) ro_p = 1'b0;
        end
    end

    // count the edges that arrive while each synchronised gate is high
    always @(posedge ro_n) if (sync_n) edges_n++;
    always @(posedge ro_p) if (sync_p) edges_p++;

    task automatic check(input string name, input int got, input int expected);
        if (got !== expected) begin
            $display("FAIL %s: got %0d, expected %0d", name, got, expected);
            failures++;
        end else begin
            $display("ok   %s = %0d", name, got);
        end
    endtask

    // Drive inputs on the falling edge, away from the sampling edge.
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic read_counts(output int count_n, output int count_p);
        logic [15:0] word;
        for (int i = 0; i < 16; i++) begin
            word[15 - i] = sdo;
            @(negedge clk) shift = 1'b1;
            @(posedge clk);
            @(negedge clk) shift = 1'b0;
        end
        count_n = word[15:8];
        count_p = word[7:0];
    endtask

    task automatic measure(input string name, input int expected_n, input int expected_p);
        int count_n, count_p;
        edges_n = 0;
        edges_p = 0;
        pulse_start();
        wait (done);
        @(negedge clk);
        read_counts(count_n, count_p);
        check({name, " n count"}, count_n, expected_n < 0 ? edges_n : expected_n);
        check({name, " p count"}, count_p, expected_p < 0 ? edges_p : expected_p);
    endtask

    initial begin
        int count_n, count_p;
        realtime started;

        // reset
        $display("reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check("unknown outputs after reset", (^{osc_en, sdo, done, sync_n, sync_p, ro_off, ro_hold}) === 1'bx, 0);
        check("osc_en after reset", osc_en, 0);

        // shift before any measurement
        $display("shift before done");
        read_counts(count_n, count_p);
        check("zeros before done", count_n * 256 + count_p, 0);

        // typical rings
        $display("typical rings");
        measure("typical", -1, -1);
        check("typical edges in 128 ns within 47 to 48", (edges_n == 47 || edges_n == 48), 1);
        check("osc_en after done", osc_en, 0);

        // timing of one measurement
        $display("sequence length");
        @(negedge clk) start = 1'b1;
        @(posedge clk) started = $realtime;
        @(negedge clk) start = 1'b0;
        wait (done);
        check("clocks to done", int'(($realtime - started) / 8.0), 24);
        read_counts(count_n, count_p);

        // ring edges just after and just before the bench clock edges
        $display("ring edges 20 ps around the gate edges");
        period_n = 8.0;
        offset_n = 4.02;
        measure("edges 20 ps late", -1, -1);
        check("edges 20 ps late n", edges_n, 16);
        offset_n = 3.98;
        measure("edges 20 ps early", -1, -1);
        check("edges 20 ps early n", edges_n, 16);
        offset_n = 0.0;

        // fast and slow extremes
        $display("extremes");
        period_n = 0.83;
        period_p = 8.3;
        measure("fast and slow", -1, -1);
        period_n = 0.45;
        measure("overflow", 255, -1);

        // start while running is ignored
        $display("start while running");
        period_n = 2.7;
        period_p = 2.9;
        edges_n = 0;
        edges_p = 0;
        pulse_start();
        repeat (10) @(negedge clk);
        pulse_start();
        wait (done);
        @(negedge clk);
        read_counts(count_n, count_p);
        check("second start ignored", count_n, edges_n);

        // reset in the middle of a measurement
        $display("reset while running");
        pulse_start();
        repeat (12) @(negedge clk);
        rst_n = 1'b0;
        #1;
        check("osc_en in reset", osc_en, 0);
        check("done in reset", done, 0);
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        read_counts(count_n, count_p);
        check("zeros after reset", count_n * 256 + count_p, 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
