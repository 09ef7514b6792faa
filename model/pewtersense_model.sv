// =============================================================================
// pewtersense_model.sv  real-number model of the amplifier
// =============================================================================
`timescale 1ns / 1ps

// Defaults are the tt figures of the model bench.
module pewtersense_model #(
    // feedback network
    parameter real k_vv                = 10.0000,
    parameter real beta_vv             = 0.086958,
    parameter real step_ratio_vv       = 0.49976,

    // opamp loop
    parameter real aol_db              = 82.58,
    parameter real crossover_khz       = 179.7,

    // offsets, input-referred
    parameter real offset_uv           = 0.28,
    parameter real offset_unchopped_uv = 0.0,

    // ripple-reduction loop
    parameter real rrl_tau_us          = 46.78,
    parameter real rrl_residue         = 0.0029,

    // output levels
    parameter real vocm_offset_mv      = -3.59,
    parameter real vout_low_v          = 0.0022,
    parameter real vout_high_v         = 0.862,

    // integration step
    parameter real time_step_ns        = 100.0
) (
    input  real  VDD,
    input  real  VSS,
    input  real  INP,
    input  real  INN,
    output real  OUTP,
    output real  OUTN,
    input  real  VREF,
    input  real  IBIAS,
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST,
    output logic READ_OFF,
    output logic READ_ON
);

    localparam real PI = 3.14159265358979;

    // -------------------------------------------------------------------------
    // Closed-loop figures
    // -------------------------------------------------------------------------
    // loop gain T0 = Aol beta, with beta = (R1 || Rt)/(R2 + R1 || Rt)
    localparam real aol_vv    = 10.0 ** (aol_db / 20.0);
    localparam real loop_vv   = aol_vv * beta_vv;
    localparam real loop_frac = loop_vv / (1.0 + loop_vv);
    localparam real gain_vv   = k_vv * loop_frac;
    localparam real tau_ns    = 1.0e6 / (2.0 * PI * crossover_khz);
    localparam real settle    = 1.0 - $exp(-time_step_ns / tau_ns);

    // -------------------------------------------------------------------------
    // Test controller
    // -------------------------------------------------------------------------
    logic chop_en;
    logic step_on;

    controller controller (
        .clk      (CLK),
        .rst_n    (RST_N),
        .test     (TEST),
        .chop_en  (chop_en),
        .step_on  (step_on),
        .read_off (READ_OFF),
        .read_on  (READ_ON)
    );

    // -------------------------------------------------------------------------
    // Ripple-reduction loop
    // -------------------------------------------------------------------------
    // ripple_frac is the share of the unchopped offset's ripple that the loop
    // leaves. It starts at 1 at power-up, decays with rrl_tau_us towards
    // rrl_residue while chopping and holds while chop_en is low.
    localparam real rrl_decay = 1.0 - $exp(-time_step_ns / (rrl_tau_us * 1.0e3));

    real ripple_frac;

    initial ripple_frac = 1.0;

    always #(time_step_ns)
        if (chop_en)
            ripple_frac = ripple_frac + (rrl_residue - ripple_frac) * rrl_decay;

    // -------------------------------------------------------------------------
    // Input offset
    // -------------------------------------------------------------------------
    // The choppers freeze in the phase that CLK low selects, so that phase
    // carries what the loop leaves of the unchopped offset. The other phase
    // mirrors it about the chopped residue, which stays as the period mean.
    real offset_v;
    real ripple_v;

    always @* begin
        ripple_v = (offset_unchopped_uv - offset_uv) * ripple_frac * 1.0e-6;
        if (!chop_en || !CLK)
            offset_v = offset_uv * 1.0e-6 + ripple_v;
        else
            offset_v = offset_uv * 1.0e-6 - ripple_v;
    end

    // -------------------------------------------------------------------------
    // Differential output, first-order settling
    // -------------------------------------------------------------------------
    // Vo = T0/(1 + T0) (k (Vin + Vos) - (R2/Rt) VREF step_on), with the
    // step read as a negative input
    real vdiff_target;
    real vdiff;
    real vocm;

    initial vdiff = 0.0;

    always @* begin
        vdiff_target = loop_frac * (k_vv * (INP - INN + offset_v)
                                    - (step_on ? step_ratio_vv * VREF : 0.0));
        vocm         = VREF + vocm_offset_mv * 1.0e-3;
    end

    always #(time_step_ns) vdiff = vdiff + (vdiff_target - vdiff) * settle;

    // -------------------------------------------------------------------------
    // Outputs and swing limits
    // -------------------------------------------------------------------------
    function automatic real clamp(input real value);
        if (value < vout_low_v)  return vout_low_v;
        if (value > vout_high_v) return vout_high_v;
        return value;
    endfunction

    always @* begin
        OUTP = clamp(vocm + 0.5 * vdiff);
        OUTN = clamp(vocm - 0.5 * vdiff);
    end

endmodule
