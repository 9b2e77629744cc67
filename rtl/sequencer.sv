// ----------------------------------------------------------------------------
// sequencer.sv    Wake sequencer of the capwake macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int unsigned START_CYCLES = 20,
    parameter int unsigned READY_CYCLE  = 160
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic clk_run,
    output logic enable,
    output logic precharge,
    output logic ready
);

    typedef enum logic [1:0] {
        SLEEP  = 2'd0,
        START  = 2'd1,
        SETTLE = 2'd2,
        READY  = 2'd3
    } state_t;

    localparam int unsigned COUNT_BITS = $clog2(READY_CYCLE + 1);

    state_t                  state;
    state_t                  next_state;
    logic [COUNT_BITS - 1:0] count;
    logic [COUNT_BITS - 1:0] next_count;
    logic                    wake_meta;
    logic                    wake_sync;
    logic                    run;
    logic                    gate_open;

    // ------------------------------------------------------------------------
    // Wake synchroniser
    // ------------------------------------------------------------------------

    // Cleared at once when wake falls, released two clock edges after it rises.
    wire wake_clear_n = rst_n & wake;

    always_ff @(posedge clk or negedge wake_clear_n) begin
        if (!wake_clear_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= 1'b1;
            wake_sync <= wake_meta;
        end
    end

    // ------------------------------------------------------------------------
    // State and cycle count
    // ------------------------------------------------------------------------

    always_comb begin
        next_state = state;
        next_count = count + 1'b1;
        case (state)
            SLEEP:   begin
                         next_state = START;
                         next_count = COUNT_BITS'(1);
                     end
            START:   if (count == COUNT_BITS'(START_CYCLES)) next_state = SETTLE;
            SETTLE:  if (count == COUNT_BITS'(READY_CYCLE)) next_state = READY;
            default: next_count = count;
        endcase
    end

    // Outputs are registered from the next state, so none of them glitches.
    // wake_sync resets them: at once when wake falls, so that no register
    // samples a next state that changes near its edge, and released in step
    // with the clock two edges after wake rises.
    always_ff @(posedge clk or negedge wake_sync) begin
        if (!wake_sync) begin
            state     <= SLEEP;
            count     <= '0;
            enable    <= 1'b0;
            precharge <= 1'b0;
            run       <= 1'b0;
            ready     <= 1'b0;
        end else begin
            state     <= next_state;
            count     <= next_count;
            enable    <= next_state != SLEEP;
            precharge <= next_state == START;
            run       <= next_state == SETTLE || next_state == READY;
            ready     <= next_state == READY;
        end
    end

    // ------------------------------------------------------------------------
    // Glitch-free clock gate
    // ------------------------------------------------------------------------

    always_latch begin
        if (!rst_n)
            gate_open = 1'b0;
        else if (!clk)
            gate_open = run;
    end

    assign clk_run = clk & gate_open;

endmodule
