// ----------------------------------------------------------------------------
// sequencer_tb.sv    Self-checking testbench of the wake sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int START_CYCLES = 20;
    localparam int READY_CYCLE  = 160;
    localparam int CYCLES       = 4000;
    localparam int SEED         = 20261;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'b0;
    logic clk_run, enable, precharge, ready;

    int failures = 0;
    int reset_unknown = 0;
    int seed = SEED;

    sequencer #(.START_CYCLES(START_CYCLES), .READY_CYCLE(READY_CYCLE)) dut (.*);

    always #250 clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference model, one step per rising clock edge
    // ------------------------------------------------------------------------

    // wake_seen counts the rising edges that found wake high since it last
    // fell; awake_cycles counts the edges since the sequencer left sleep.
    int awake_cycles = 0;
    int wake_seen = 0;
    logic expect_enable, expect_precharge, expect_run, expect_ready;

    // A fall of wake puts the sequencer to sleep at once, as reset does.
    always @(negedge wake or negedge rst_n) begin
        wake_seen = 0;
        awake_cycles = 0;
    end

    int awake_before = 0;

    always @(posedge clk) begin
        awake_before = awake_cycles;
        if (rst_n) begin
            awake_cycles = wake_seen >= 2 ? awake_cycles + 1 : 0;
            if (wake && wake_seen < 2)
                wake_seen++;
        end
    end

    // The clock gate passes an edge when the edge before it left the sequencer
    // past START and wake has not fallen since.
    assign expect_enable    = awake_cycles >= 1;
    assign expect_precharge = awake_cycles >= 1 && awake_cycles <= START_CYCLES;
    assign expect_run       = awake_before >= START_CYCLES + 1;
    assign expect_ready     = awake_cycles >= READY_CYCLE + 1;

    // ------------------------------------------------------------------------
    // Checks, half a period after each edge
    // ------------------------------------------------------------------------

    task automatic check(string name, logic actual, logic expected);
        if (actual !== expected) begin
            failures++;
            if (failures <= 10)
                $display("FAIL %0t ns: %s is %b, expected %b (cycle %0d)", $time, name, actual, expected, awake_cycles);
        end
    endtask

    always @(negedge clk) begin
        #1;
        if (rst_n) begin
            if ((^{clk_run, enable, precharge, ready}) === 1'bx) begin
                reset_unknown++;
                if (reset_unknown <= 3)
                    $display("UNKNOWN %0t ns: %b", $time, {clk_run, enable, precharge, ready});
            end
            check("enable", enable, expect_enable);
            check("precharge", precharge, expect_precharge);
            check("ready", ready, expect_ready);
            check("clk_run low", clk_run, 1'b0);
        end
    end

    // clk_run must follow clk while running and never pulse otherwise
    always @(posedge clk) begin
        #1;
        if (rst_n)
            check("clk_run", clk_run, expect_run);
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        #100 rst_n = 1'b0;
        #700 rst_n = 1'b1;

        // one full wake, then random wakes and drops
        #2000 wake = 1'b1;
        repeat (200) @(posedge clk);
        #120 wake = 1'b0;
        repeat (10) @(posedge clk);
        for (int k = 0; k < 30; k++) begin
            // half a nanosecond off the checks, which sample on whole ones
            #($urandom(seed) % 499 + 0.5) wake = ~wake;
            repeat ($urandom(seed) % 200 + 1) @(posedge clk);
        end

        // reset while awake
        wake = 1'b1;
        repeat (50) @(posedge clk);
        #100 rst_n = 1'b0;
        #10;
        if ((^{clk_run, enable, precharge, ready}) === 1'bx)
            reset_unknown++;
        else
            check("outputs in reset", |{clk_run, enable, precharge, ready}, 1'b0);
        #500 rst_n = 1'b1;
        repeat (CYCLES - 200) @(posedge clk);

        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
