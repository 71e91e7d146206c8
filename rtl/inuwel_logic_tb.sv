// Counter logic testbench

// Resolve the ring half periods to 1 fs, because rounding them to 1 ps can move a count more than one from 128 ns / period.
`timescale 1ns/1fs

module inuwel_logic_tb;

    localparam realtime GateTime     = 128.0;
    localparam int      ClocksToDone = 24;
    localparam int      WakeClocks   = 4;
    localparam int      FirstStart   = 8;
    localparam int      Runs         = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic shift = 1'b0;
    logic ro_n = 1'b0;
    logic ro_p = 1'b0;
    logic pd = 1'b0;
    logic osc_en, sdo, done, sync_n, sync_p, ro_off, ro_hold;

    realtime corner_period_n;
    realtime corner_period_p;
    realtime period_n;
    realtime period_p;
    realtime phase_n = 0.0;
    realtime phase_p = 0.0;
    int seed;
    int failures = 0;
    int edges_n = 0;
    int edges_p = 0;
    int clocks = 0;
    int osc_en_rise = -1;
    int osc_en_fall = -1;
    int done_rise = -1;
    int ro_off_fall = -1;
    int ro_hold_rise = -1;
    int ro_hold_fall = -1;
    int start_edge = -1;

    inuwel_counter dut (.*);

    always #4 clk = ~clk;

    // rings that start on osc_en with a phase, and stop while disabled or clamped
    always begin
        ro_n = 1'b0;
        wait (osc_en && !ro_hold);
        #(phase_n);
        while (osc_en && !ro_hold) begin
            ro_n = 1'b1;
            #(period_n / 2);
            ro_n = 1'b0;
            #(period_n / 2);
        end
    end

    always begin
        ro_p = 1'b0;
        wait (osc_en && !ro_hold);
        #(phase_p);
        while (osc_en && !ro_hold) begin
            ro_p = 1'b1;
            #(period_p / 2);
            ro_p = 1'b0;
            #(period_p / 2);
        end
    end

    // count the edges that arrive while each synchronised gate is high
    always @(posedge ro_n) if (sync_n) edges_n++;
    always @(posedge ro_p) if (sync_p) edges_p++;

    // Number the rising clk edges before the counter's outputs change on them, so each output edge below records its own clock.
    always @(posedge clk) clocks++;

    always @(posedge osc_en) osc_en_rise = clocks;
    always @(negedge osc_en) osc_en_fall = clocks;
    always @(posedge done) done_rise = clocks;
    always @(negedge ro_off) ro_off_fall = clocks;
    always @(posedge ro_hold) ro_hold_rise = clocks;
    always @(negedge ro_hold) ro_hold_fall = clocks;

    task automatic check(input string name, input logic signed [31:0] got, input logic signed [31:0] expected);
        if (got !== expected) begin
            $display("FAIL %s: got %0d, expected %0d", name, got, expected);
            failures++;
        end else begin
            $display("ok   %s = %0d", name, got);
        end
    endtask

    task automatic fail(input string message);
        $display("FAIL %s at %0.3f ns", message, $realtime);
        failures++;
    endtask

    // sequence rules that hold at every moment
    always @(negedge ro_hold) begin
        if (rst_n && clocks - ro_off_fall != WakeClocks) begin
            fail($sformatf("ro_hold fell %0d clocks after ro_off, not %0d", clocks - ro_off_fall, WakeClocks));
        end
    end

    always @(posedge ro_off) begin
        if (rst_n && clocks - ro_hold_rise != 1) fail("ro_off rose other than a clock after ro_hold");
    end

    always @(posedge ro_hold) begin
        if (rst_n && (osc_en || osc_en_fall >= clocks)) fail("ro_hold rose before osc_en had been low a clock");
    end

    always @(posedge osc_en or posedge ro_hold) begin
        #0.001;
        if (osc_en === 1'b1 && ro_hold === 1'b1) fail("osc_en high while ro_hold is high");
    end

    always @(posedge ro_n) if (ro_hold !== 1'b0) fail("ro_n edge while ro_hold is high");
    always @(posedge ro_p) if (ro_hold !== 1'b0) fail("ro_p edge while ro_hold is high");

    // stop a bench that hangs
    initial begin
        #200us;
        fail("watchdog, the bench hung");
        $display("failures = %0d", failures);
        $finish;
    end

    // Drive inputs on the falling edge, away from the sampling edge.
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        start_edge = clocks + 1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_for_done(input string name, input int limit);
        for (int i = 0; i < limit && !done; i++) @(negedge clk);
        if (!done) fail({name, ": done never rose"});
    endtask

    task automatic wait_for_wake(input string name, input int limit);
        for (int i = 0; i < limit && ro_hold; i++) @(negedge clk);
        if (ro_hold) fail({name, ": ro_hold never fell"});
        @(negedge clk);
    endtask

    task automatic wait_for_power_down(input string name, input int limit);
        for (int i = 0; i < limit && !ro_off; i++) @(negedge clk);
        if (!ro_off) fail({name, ": ro_off never rose"});
        @(negedge clk);
    endtask

    // Shift 16 bits out on 16 clocks in a row.
    task automatic read_counts(output int count_n, output int count_p);
        logic [15:0] word;
        for (int i = 0; i < 16; i++) begin
            @(negedge clk);
            word[15 - i] = sdo;
            shift = 1'b1;
        end
        @(negedge clk) shift = 1'b0;
        count_n = word[15:8];
        count_p = word[7:0];
    endtask

    // Change pd between clk edges, and return the rising edge before as the one that launched it.
    task automatic set_pd(input logic value, output int edge_number);
        @(negedge clk) pd = value;
        edge_number = clocks;
    endtask

    task automatic draw_phases();
        phase_n = period_n * $dist_uniform(seed, 0, 9999) / 10000.0;
        phase_p = period_p * $dist_uniform(seed, 0, 9999) / 10000.0;
    endtask

    function automatic logic within_one(input int count, input real expected);
        return count >= expected - 1.0 && count <= expected + 1.0;
    endfunction

    task automatic check_counts(input string name, input int count_n, input int count_p);
        check({name, ": n count against ring edges"}, count_n, edges_n > 255 ? 255 : edges_n);
        check({name, ": p count against ring edges"}, count_p, edges_p > 255 ? 255 : edges_p);
        check({name, ": n count within one of 128 ns / period"}, within_one(count_n, GateTime / period_n), 1);
        check({name, ": p count within one of 128 ns / period"}, within_one(count_p, GateTime / period_p), 1);
    endtask

    // Check the sequence of one measurement from its accepted start to done.
    task automatic await_measurement(input string name);
        check({name, ": start accepted on its edge"}, osc_en_rise, start_edge);
        wait_for_done(name, ClocksToDone + 4);
        check({name, ": clocks from start to done"}, done_rise - osc_en_rise, ClocksToDone);
        check({name, ": osc_en falls as done rises"}, osc_en_fall, done_rise);
        check({name, ": synchronised gates low at done"}, {sync_n, sync_p}, 0);
    endtask

    task automatic finish_measurement(input string name);
        int count_n, count_p;
        await_measurement(name);
        read_counts(count_n, count_p);
        check({name, ": done held while shifting"}, done, 1);
        check({name, ": osc_en low after done"}, osc_en, 0);
        check_counts(name, count_n, count_p);
    endtask

    task automatic measure(input string name);
        draw_phases();
        edges_n = 0;
        edges_p = 0;
        pulse_start();
        @(negedge clk);
        check({name, ": done low once started"}, done, 0);
        finish_measurement(name);
    endtask

    // Abort a measurement with pd, so that the counter sees it on the given clock after the accepted start.
    task automatic abort_measurement(input string name, input int abort_clock);
        int count_n, count_p, launch, abort;
        logic gate_open;
        draw_phases();
        edges_n = 0;
        edges_p = 0;

        // Drive start and pd on falling edges, each for the rising edge after.
        @(negedge clk);
        start_edge = clocks + 1;
        abort = start_edge + abort_clock;
        launch = abort - 3;
        while (clocks <= start_edge || clocks <= launch) begin
            start = (clocks == start_edge - 1);
            if (clocks == launch) pd = 1'b1;
            @(negedge clk);
        end
        start = 1'b0;

        // Follow the gate and done clock by clock up to power-down.
        while (!ro_off && clocks < launch + 12) begin
            @(posedge clk);
            #0.001;
            if (clocks == abort - 1) gate_open = dut.gate;
            if (clocks >= abort && dut.gate) fail({name, ": gate high after the abort"});
            if (done) fail({name, ": done rose in an aborted measurement"});
            if (osc_en_fall == clocks) check({name, ": synchronised gates low as osc_en falls"}, {sync_n, sync_p}, 0);
        end
        check({name, ": gate open before the abort"}, gate_open, abort_clock > 4 && abort_clock <= 20);
        check({name, ": osc_en falls 2 clocks after the abort"}, osc_en_fall, abort + 2);
        check({name, ": ro_hold rises a clock after osc_en"}, ro_hold_rise, abort + 3);
        check({name, ": ro_off rises a clock after ro_hold"}, clocks, abort + 4);
        check({name, ": ro_off high"}, ro_off, 1);

        // Shift out in power-down what the register held.
        @(negedge clk);
        read_counts(count_n, count_p);
        check({name, ": register kept its zeros"}, count_n * 256 + count_p, 0);
        check({name, ": done low in power-down"}, done, 0);

        // Wake and measure again.
        set_pd(1'b0, launch);
        wait_for_wake(name, 12);
        measure({name, ", measurement after wake"});
    endtask

    initial begin
        int count_n, count_p, launch, fell;
        int first_n, first_p;

        if (!$value$plusargs("period_n=%f", corner_period_n) || !$value$plusargs("period_p=%f", corner_period_p)
                || !$value$plusargs("seed=%d", seed)) begin
            $display("error: give +period_n=NS +period_p=NS +seed=N");
            $finish;
        end
        period_n = corner_period_n;
        period_p = corner_period_p;
        $display("ring periods %0.4f ns and %0.4f ns, seed %0d", period_n, period_p, seed);

        // reset values
        $display("reset");
        repeat (3) @(negedge clk);
        check("ro_off in reset", ro_off, 1);
        check("ro_hold in reset", ro_hold, 1);
        check("osc_en in reset", osc_en, 0);
        check("done in reset", done, 0);
        rst_n = 1'b1;
        wait_for_wake("wake after reset", 12);

        // shift before any measurement
        $display("shift before any measurement");
        read_counts(count_n, count_p);
        check("zeros before any measurement", count_n * 256 + count_p, 0);

        // corner rings with drawn phases
        $display("corner rings");
        for (int run = 0; run < Runs; run++) begin
            measure($sformatf("corner run %0d", run));
        end

        // ring edges 20 ps after and before the clk edges
        $display("ring edges 20 ps around the gate edges");
        period_n = 8.0;
        period_p = 8.0;
        edges_n = 0;
        edges_p = 0;
        phase_n = 0.02;
        phase_p = 7.98;
        pulse_start();
        finish_measurement("n 20 ps late, p 20 ps early");
        check("n edges 20 ps late", edges_n, 16);
        check("p edges 20 ps early", edges_p, 16);
        edges_n = 0;
        edges_p = 0;
        phase_n = 7.98;
        phase_p = 0.02;
        pulse_start();
        finish_measurement("n 20 ps early, p 20 ps late");
        check("n edges 20 ps early", edges_n, 16);
        check("p edges 20 ps late", edges_p, 16);
        period_n = corner_period_n;
        period_p = corner_period_p;

        // start while running is ignored
        $display("start while running");
        draw_phases();
        edges_n = 0;
        edges_p = 0;
        pulse_start();
        launch = start_edge;
        repeat (10) @(negedge clk);
        pulse_start();
        start_edge = launch;
        finish_measurement("second start ignored");

        // shift before done
        $display("shift before done");
        draw_phases();
        edges_n = 0;
        edges_p = 0;
        pulse_start();
        @(negedge clk);
        read_counts(count_n, count_p);
        check("zeros shifted before done", count_n * 256 + count_p, 0);
        check("done low after shifting", done, 0);
        finish_measurement("measurement shifted before done");

        // power-down with no measurement running, start ignored, shift still shifts
        $display("power-down after a measurement");
        draw_phases();
        edges_n = 0;
        edges_p = 0;
        pulse_start();
        await_measurement("before power-down");
        first_n = edges_n > 255 ? 255 : edges_n;
        first_p = edges_p > 255 ? 255 : edges_p;
        set_pd(1'b1, launch);
        wait_for_power_down("power-down", 8);
        check("ro_hold rises on the third clock after pd", ro_hold_rise, launch + 3);
        check("done held in power-down", done, 1);
        pulse_start();
        repeat (4) @(negedge clk);
        check("start ignored in power-down", osc_en_rise < start_edge, 1);
        check("done held after an ignored start", done, 1);
        read_counts(count_n, count_p);
        check("n count shifted out in power-down", count_n, first_n);
        check("p count shifted out in power-down", count_p, first_p);

        // start held through the synchroniser and the wake wait is ignored
        $display("start while waking");
        set_pd(1'b0, launch);
        while (clocks < launch) @(negedge clk);
        start = 1'b1;
        while (clocks < launch + FirstStart - 1) @(negedge clk);
        start = 1'b0;
        repeat (3) @(negedge clk);
        check("ro_off falls on the third clock after pd", ro_off_fall, launch + 3);
        check("ro_hold falls 4 clocks later", ro_hold_fall, launch + 3 + WakeClocks);
        check("start ignored while waking", osc_en_rise <= launch, 1);

        // first start accepted on the 8th clock after pd falls, not on the 7th
        $display("first start after wake");
        set_pd(1'b1, launch);
        wait_for_power_down("power-down before the first start", 8);
        draw_phases();
        set_pd(1'b0, launch);
        while (clocks < launch + FirstStart - 2) @(negedge clk);
        edges_n = 0;
        edges_p = 0;
        start = 1'b1;
        start_edge = launch + FirstStart;
        repeat (2) @(negedge clk);
        start = 1'b0;
        check("start on the 7th clock ignored", osc_en_rise != launch + FirstStart - 1, 1);
        finish_measurement("first start after wake");
        check("clocks from pd falling to done", done_rise - launch, 32);

        // pd during a measurement
        $display("pd while settling");
        abort_measurement("pd while settling", 3);
        $display("pd while the gate is open");
        abort_measurement("pd while the gate is open", 12);
        $display("pd on the clock that would load");
        abort_measurement("pd on the clock that would load", ClocksToDone);

        // reset in the middle of a measurement
        $display("reset while running");
        draw_phases();
        pulse_start();
        repeat (12) @(negedge clk);
        rst_n = 1'b0;
        #1;
        check("osc_en in reset while running", osc_en, 0);
        check("done in reset while running", done, 0);
        check("synchronised gates in reset while running", {sync_n, sync_p}, 0);
        check("ro_off in reset while running", ro_off, 1);
        check("ro_hold in reset while running", ro_hold, 1);
        @(negedge clk) rst_n = 1'b1;
        read_counts(count_n, count_p);
        check("zeros after reset", count_n * 256 + count_p, 0);
        wait_for_wake("wake after reset while running", 12);
        measure("measurement after reset while running");

        // reset with pd held high
        $display("reset with pd high");
        @(negedge clk) begin
            rst_n = 1'b0;
            pd = 1'b1;
        end
        fell = ro_off_fall;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        pulse_start();
        repeat (20) @(negedge clk);
        check("ro_off never falls with pd high", ro_off_fall == fell && ro_off === 1'b1, 1);
        check("ro_hold high with pd high", ro_hold, 1);
        check("start ignored after reset with pd high", osc_en_rise < start_edge, 1);

        // reset while waking
        $display("reset while waking");
        set_pd(1'b0, launch);
        while (clocks < launch + 5) @(negedge clk);
        check("waking before reset", {ro_off, ro_hold}, 2'b01);
        rst_n = 1'b0;
        #1;
        check("ro_off in reset while waking", ro_off, 1);
        check("ro_hold in reset while waking", ro_hold, 1);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        fell = clocks;
        wait_for_wake("wake after reset while waking", 14);
        check("ro_off fell again after reset", ro_off_fall > fell, 1);
        measure("measurement after reset while waking");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
