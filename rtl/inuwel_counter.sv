// Test-mode ring counter
`timescale 1ns/1ps

module inuwel_counter (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic shift,
    input  logic ro_n,
    input  logic ro_p,
    input  logic pd,
    output logic osc_en,
    output logic sdo,
    output logic done,
    output logic sync_n,
    output logic sync_p,
    output logic ro_off,
    output logic ro_hold
);

    localparam int SettleClocks = 4;
    localparam int GateClocks   = 16;
    localparam int FlushClocks  = 4;
    localparam int DrainClocks  = 2;
    localparam int WakeClocks   = 4;

    typedef enum logic [2:0] {
        Idle,
        Settle,
        Gate,
        Flush,
        Drain,
        Ready
    } phase_t;

    // Encode each power state as {ro_off, ro_hold}, so both outputs come straight from flops.
    typedef enum logic [1:0] {
        On     = 2'b00,
        Waking = 2'b01,
        Off    = 2'b11
    } power_t;

    phase_t     phase;
    logic [3:0] cycle;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] pd_sync;
    logic       power_down;
    power_t     power;
    logic [1:0] wake_cycle;
    logic       idle;
    logic       abort;
    logic       gate;
    logic       count_clear;
    logic       count_reset_n;
    logic       accept;
    logic       load;
    logic       register_enable;
    logic       register_clock;
    logic [15:0] count_register;
    logic [7:0] count_n;
    logic [7:0] count_p;

    // release reset on clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // synchronise the power-down request
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) pd_sync <= 2'b11;
        else          pd_sync <= {pd_sync[0], pd};
    end

    assign power_down = pd_sync[1];

    // power sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            power      <= Off;
            wake_cycle <= '0;
        end else begin
            case (power)
                On: begin
                    if (power_down && idle) begin
                        power      <= Waking;
                        wake_cycle <= '0;
                    end
                end

                // Pass through Waking on the way down as well, so ro_hold rises a clock before ro_off.
                Waking: begin
                    wake_cycle <= wake_cycle + 1'b1;
                    if (power_down)                        power <= Off;
                    else if (wake_cycle == WakeClocks - 1) power <= On;
                end

                default: begin
                    wake_cycle <= '0;
                    if (!power_down) power <= Waking;
                end
            endcase
        end
    end

    assign ro_off  = power[1];
    assign ro_hold = power[0];

    // measurement sequence
    assign idle   = (phase == Idle || phase == Ready);
    assign abort  = power_down && (phase == Settle || phase == Gate || phase == Flush);
    assign accept = start && idle && power == On && !power_down;
    assign load   = (phase == Flush) && (cycle == FlushClocks - 1) && !power_down;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase       <= Idle;
            cycle       <= '0;
            osc_en      <= 1'b0;
            gate        <= 1'b0;
            done        <= 1'b0;
            count_clear <= 1'b1;
        end else if (abort) begin
            phase <= Drain;
            cycle <= '0;
            gate  <= 1'b0;
        end else begin
            case (phase)
                Idle, Ready: begin
                    if (accept) begin
                        phase       <= Settle;
                        cycle       <= '0;
                        osc_en      <= 1'b1;
                        done        <= 1'b0;
                        count_clear <= 1'b1;
                    end
                end

                Settle: begin
                    cycle <= cycle + 1'b1;
                    if (cycle == 1) count_clear <= 1'b0;
                    if (cycle == SettleClocks - 1) begin
                        phase <= Gate;
                        cycle <= '0;
                        gate  <= 1'b1;
                    end
                end

                Gate: begin
                    cycle <= cycle + 1'b1;
                    if (cycle == GateClocks - 1) begin
                        phase <= Flush;
                        cycle <= '0;
                        gate  <= 1'b0;
                    end
                end

                Flush: begin
                    cycle <= cycle + 1'b1;
                    if (load) begin
                        phase       <= Ready;
                        cycle       <= '0;
                        osc_en      <= 1'b0;
                        done        <= 1'b1;
                    end
                end

                // Keep the rings running after an abort until each synchroniser has emptied.
                Drain: begin
                    cycle <= cycle + 1'b1;
                    if (cycle == DrainClocks - 1) begin
                        phase  <= Idle;
                        cycle  <= '0;
                        osc_en <= 1'b0;
                    end
                end

                default: phase <= Idle;
            endcase
        end
    end

    // Clear the ripple counts and synchronisers only while both clock gates are closed, because their resets are asynchronous.
    assign count_reset_n = reset_n && !count_clear;

    inuwel_ring_count ring_count_n (
        .ring     (ro_n),
        .gate     (gate),
        .clear_n  (count_reset_n),
        .sync     (sync_n),
        .count    (count_n)
    );

    inuwel_ring_count ring_count_p (
        .ring     (ro_p),
        .gate     (gate),
        .clear_n  (count_reset_n),
        .sync     (sync_p),
        .count    (count_p)
    );

    // shift register behind its own clock gate
    assign register_enable = accept || load || shift;

    sg13g2_lgcp_1 register_gate (
        .GCLK (register_clock),
        .CLK  (clk),
        .GATE (register_enable)
    );

    always_ff @(posedge register_clock or negedge reset_n) begin
        if (!reset_n)    count_register <= '0;
        else if (accept) count_register <= '0;
        else if (load)   count_register <= {count_n, count_p};
        else             count_register <= {count_register[14:0], 1'b0};
    end

    assign sdo = count_register[15];

endmodule

module inuwel_ring_count (
    input  logic       ring,
    input  logic       gate,
    input  logic       clear_n,
    output logic       sync,
    output logic [7:0] count
);

    logic [1:0] sync_chain;
    logic       gated_ring;
    logic [7:0] ripple;
    logic [7:0] ripple_b;
    logic [7:0] ripple_clock;
    logic       overflow;

    // synchronise the gate to the ring
    always_ff @(posedge ring or negedge clear_n) begin
        if (!clear_n) sync_chain <= 2'b00;
        else          sync_chain <= {sync_chain[0], gate};
    end

    assign sync = sync_chain[1];

    sg13g2_lgcp_1 ring_gate (
        .GCLK (gated_ring),
        .CLK  (ring),
        .GATE (sync)
    );

    // ripple count, each stage clocked by the fall of the one before
    assign ripple_b = ~ripple;

    // Take each stage's clock from a kit buffer, because the clock-tree builder crashes on a generated clock at a divider's own output.
    for (genvar i = 0; i < 8; i = i + 1) begin : stage_clock
        sg13g2_buf_1 buffer (
            .X (ripple_clock[i]),
            .A (ripple_b[i])
        );
    end

    always_ff @(posedge gated_ring or negedge clear_n) begin
        if (!clear_n) ripple[0] <= 1'b0;
        else          ripple[0] <= ripple_b[0];
    end

    for (genvar i = 1; i < 8; i = i + 1) begin : stage
        always_ff @(posedge ripple_clock[i-1] or negedge clear_n) begin
            if (!clear_n) ripple[i] <= 1'b0;
            else          ripple[i] <= ripple_b[i];
        end
    end

    // hold 255 once the count has wrapped
    always_ff @(posedge ripple_clock[7] or negedge clear_n) begin
        if (!clear_n) overflow <= 1'b0;
        else          overflow <= 1'b1;
    end

    assign count = ripple | {8{overflow}};

endmodule
