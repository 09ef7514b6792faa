// =============================================================================
// reset_tb.sv  controller outputs known at every clock after reset
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 50000.0;   // ns, 20 kHz
    localparam real HALF   = PERIOD / 2.0;

    logic clk   = 1'bx;
    logic rst_n = 1'bx;
    logic test  = 1'bx;
    wire  chop_en;
    wire  step_on;
    wire  read_off;
    wire  read_on;

    controller dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .test     (test),
        .chop_en  (chop_en),
        .step_on  (step_on),
        .read_off (read_off),
        .read_on  (read_on)
    );

    int clocks  = 0;
    int unknown = 0;
    bit counting = 1'b0;

    // -------------------------------------------------------------------------
    // Unknown outputs, counted once per output and clock
    // -------------------------------------------------------------------------
    function automatic void count_output(input string name, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown++;
            $display("UNKNOWN at %0.3f us: %s is %b", $realtime / 1000.0, name, value);
        end
    endfunction

    always @(negedge clk) begin
        #(HALF / 2.0);
        if (counting) begin
            clocks++;
            count_output("chop_en", chop_en);
            count_output("step_on", step_on);
            count_output("read_off", read_off);
            count_output("read_on", read_on);
        end
    end

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // CLK stays unknown through the first period and starts low.
    initial begin
        #(1.25 * PERIOD);
        forever begin
            clk = 1'b0;
            #(HALF);
            clk = 1'b1;
            #(HALF);
        end
    end

    // -------------------------------------------------------------------------
    // Reset and a test sequence
    // -------------------------------------------------------------------------
    // With +test_late, TEST stays unknown through the reset and is driven low
    // after the release, before the next rising edge samples it.
    initial begin
        bit    late;
        string drive;
        late  = $test$plusargs("test_late");
        drive = late ? "unknown until after the reset release" : "driven low from the reset";
        $display("NOTE TEST %s", drive);

        #(PERIOD);
        rst_n = 1'b0;
        if (!late) test = 1'b0;
        counting = 1'b1;

        repeat (3) @(negedge clk);
        #(HALF / 2.0);
        rst_n = 1'b1;
        #(HALF / 4.0);
        test = 1'b0;

        repeat (3) @(negedge clk);
        #(HALF / 2.0);
        test = 1'b1;
        repeat (12) @(negedge clk);
        #(HALF / 2.0);
        test = 1'b0;
        repeat (8) @(negedge clk);
        #(HALF / 2.0 + 1.0);

        counting = 1'b0;
        $display("clocks checked: %0d, unknown outputs: %0d", clocks, unknown);
        $finish;
    end

endmodule
