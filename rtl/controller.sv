// =============================================================================
// controller.sv  production test sequencer
// =============================================================================
`timescale 1ns / 1ps

module controller (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    output logic chop_en,
    output logic step_on,
    output logic read_off,
    output logic read_on
);

    typedef enum logic [2:0] {
        RUN      = 3'd0,
        HOLD     = 3'd1,
        READ_OFF = 3'd2,
        STEP     = 3'd3,
        READ_ON  = 3'd4,
        EXIT     = 3'd5
    } state_t;

    state_t state;
    state_t state_next;
    logic   count;
    logic   test_meta;
    logic   test_sync;

    // -------------------------------------------------------------------------
    // TEST synchroniser
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // A TEST release in any test state passes through EXIT, which drops the
    // step and keeps chopping stopped two more clocks, so the ripple loop never
    // sees the step leave the output.
    always_comb begin
        state_next = state;
        case (state)
            RUN:      if (test_sync)  state_next = HOLD;
            HOLD:     if (!test_sync) state_next = EXIT;
                      else if (count) state_next = READ_OFF;
            READ_OFF: if (!test_sync) state_next = EXIT;
                      else if (count) state_next = STEP;
            STEP:     if (!test_sync) state_next = EXIT;
                      else if (count) state_next = READ_ON;
            READ_ON:  if (!test_sync) state_next = EXIT;
            EXIT:     if (count)      state_next = RUN;
            default:                  state_next = RUN;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= RUN;
            count    <= 1'b0;
            read_off <= 1'b0;
            read_on  <= 1'b0;
        end else begin
            state    <= state_next;
            count    <= (state_next == state) ? ~count : 1'b0;
            read_off <= (state_next == READ_OFF);
            read_on  <= (state_next == READ_ON);
        end
    end

    // -------------------------------------------------------------------------
    // Falling-edge launch
    // -------------------------------------------------------------------------
    // chop_en and step_on move on the falling edge, so they change only while
    // CLK is low and the chopper phases gated by them never glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chop_en <= 1'b1;
            step_on <= 1'b0;
        end else begin
            chop_en <= (state == RUN);
            step_on <= (state == STEP) || (state == READ_ON);
        end
    end

endmodule
