// Counter reset testbench
`timescale 1ns/1ps

module inuwel_reset_tb;

    localparam int ResetClocks = 4;
    localparam int AfterClocks = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic shift = 1'b0;
    logic ro_n = 1'b0;
    logic ro_p = 1'b0;
    logic pd = 1'b0;
    logic osc_en, sdo, done, sync_n, sync_p, ro_off, ro_hold;

    int unknowns = 0;
    int failures = 0;

    inuwel_counter dut (.*);

    always #4 clk = ~clk;

    task automatic check(input string name, input logic got, input logic expected);
        if (got !== expected) begin
            $display("FAIL %s: got %b, expected %b", name, got, expected);
            failures++;
        end else begin
            $display("ok   %s = %b", name, got);
        end
    endtask

    // Count each output that is not 0 or 1 once a sample.
    task automatic sample(input string when);
        logic [6:0] outputs;
        string names[7] = '{"osc_en", "sdo", "done", "sync_n", "sync_p", "ro_off", "ro_hold"};
        outputs = {osc_en, sdo, done, sync_n, sync_p, ro_off, ro_hold};
        for (int i = 0; i < 7; i++) begin
            if (outputs[6 - i] !== 1'b0 && outputs[6 - i] !== 1'b1) begin
                $display("unknown %s = %b %s at %0t ps", names[i], outputs[6 - i], when, $time);
                unknowns++;
            end
        end
    endtask

    task automatic reset_and_release(input logic pd_value);
        $display("reset with pd %b", pd_value);
        pd = pd_value;
        rst_n = 1'b0;
        repeat (ResetClocks) begin
            @(negedge clk);
            sample("in reset");
        end
        check("ro_off in reset", ro_off, 1'b1);
        check("ro_hold in reset", ro_hold, 1'b1);
        check("osc_en in reset", osc_en, 1'b0);
        check("done in reset", done, 1'b0);
        rst_n = 1'b1;
        repeat (AfterClocks) begin
            @(negedge clk);
            sample("after reset");
        end
    endtask

    // Take rst_n from unknown to low after the start, so that the reset acts before the first clk edge.
    initial begin
        rst_n = 1'bx;
        #1;
        reset_and_release(1'b0);
        reset_and_release(1'b1);
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
