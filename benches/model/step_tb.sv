// =============================================================================
// step_tb.sv  model run for the 10 mV input step
// =============================================================================
`timescale 1ns / 1ps

module step_tb #(
    parameter real k_vv                = 10.0,
    parameter real beta_vv             = 0.08696,
    parameter real step_ratio_vv       = 0.5,
    parameter real aol_db              = 81.8,
    parameter real crossover_khz       = 180.0,
    parameter real offset_uv           = 0.0,
    parameter real offset_unchopped_uv = 0.0,
    parameter real rrl_tau_us          = 50.0,
    parameter real rrl_residue         = 0.0,
    parameter real vocm_offset_mv      = 0.0,
    parameter real vout_low_v          = 0.05,
    parameter real vout_high_v         = 0.80,
    parameter real time_step_ns        = 100.0
);

    real  vdd   = 1.2;
    real  vss   = 0.0;
    real  inp   = 0.0;
    real  inn   = 0.0;
    real  vref  = 0.40;
    real  ibias = 1.0e-6;
    real  outp;
    real  outn;
    logic clk   = 1'b1;
    logic rst_n = 1'bx;
    logic test  = 1'b0;
    logic read_off;
    logic read_on;

    real    vin_v;
    real    step_ns;
    real    stop_ns;
    integer file;

    pewtersense_model #(
        .k_vv                (k_vv),
        .beta_vv             (beta_vv),
        .step_ratio_vv       (step_ratio_vv),
        .aol_db              (aol_db),
        .crossover_khz       (crossover_khz),
        .offset_uv           (offset_uv),
        .offset_unchopped_uv (offset_unchopped_uv),
        .rrl_tau_us          (rrl_tau_us),
        .rrl_residue         (rrl_residue),
        .vocm_offset_mv      (vocm_offset_mv),
        .vout_low_v          (vout_low_v),
        .vout_high_v         (vout_high_v),
        .time_step_ns        (time_step_ns)
    ) dut (
        .VDD (vdd), .VSS (vss), .INP (inp), .INN (inn), .OUTP (outp), .OUTN (outn),
        .VREF (vref), .IBIAS (ibias), .CLK (clk), .RST_N (rst_n), .TEST (test),
        .READ_OFF (read_off), .READ_ON (read_on)
    );

    // -------------------------------------------------------------------------
    // Chop clock
    // -------------------------------------------------------------------------
    // Edges at the midpoints of the transistor bench's ramps: the clock starts
    // high and falls 24.965 us into each 50 us period.
    initial begin
        #24965 clk = 1'b0;
        forever #25000 clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Stimulus and samples
    // -------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("vin=%f", vin_v) || !$value$plusargs("step_ns=%f", step_ns)
            || !$value$plusargs("stop_ns=%f", stop_ns)) begin
            $display("step_tb: +vin, +step_ns and +stop_ns are required");
            $fatal(1);
        end
        file = $fopen("model_step.txt", "w");
        if (file == 0) begin
            $display("step_tb: cannot write model_step.txt");
            $fatal(1);
        end

        // An initial low is no edge, so the reset is asserted after time 0.
        #1   rst_n = 1'b0;
        #999 rst_n = 1'b1;
    end

    initial begin
        #1;
        #(step_ns - 1.0) inp = vin_v;
    end

    // samples midway between model steps, each held for one step
    initial begin
        #(time_step_ns / 2.0);
        while ($realtime < stop_ns) begin
            $fdisplay(file, "%.6f %.9e", $realtime - time_step_ns / 2.0, outp - outn);
            #(time_step_ns);
        end
        $fclose(file);
        $display("model_gain_vv = %.6f", dut.gain_vv);
        $display("step_tb done");
        $finish;
    end

endmodule
