* pewtersense ripple bench: output ripple with signal at the duty limit
* ==============================================================================
* ripple.sp  RMS about the period mean at 50 mV input, 52 % duty
* ==============================================================================

.include $ROOT/benches/chop_clock.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice

.param tper  = 50u
.param duty  = 0.52

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Ibias  vdd     ibias 1u
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100

* ------------------------------------------------------------------------------
* Clock at the duty limit, chopping
* ------------------------------------------------------------------------------
Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty={duty}
Rclk   clk_s   clk   1k
Vchop  chop_s  0     {vdd}
Rchop  chop_s  chop_en 1k
Vstep  step_s  0     0
Rstep  step_s  step_on 1k

* ------------------------------------------------------------------------------
* Full-scale input, INN at 0 V
* ------------------------------------------------------------------------------
Vinp   inp_s   0     50m
Rinp   inp_s   inp   10
Vinn   inn_s   0     0
Rinn   inn_s   inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut inp inn outp outn vref ibias clk chop_en step_on vdd 0 amp

* The figures are means over whole periods, so the truncation tolerance is
* raised and the step bounded at 500 ns.
.options trtol=20

.control
set num_threads=1
save v(outp) v(outn)
tran 50n 300u 0 500n
let vdiff = v(outp) - v(outn)

* Each of the last two whole periods is read about its own mean. The 2 us
* after each CLK edge are left out, since they hold the chopper's spikes.
let square_sum = 0
let length_sum = 0
let ripple_max = 0
let k = 4
while k < 6
  let t_b = k*50e-6
  let t_a = t_b + 0.52*50e-6
  let t_e = t_b + 50e-6
  meas tran mean_period avg vdiff from=$&t_b to=$&t_e
  let deviation = (vdiff - mean_period)^2
  let t_b_clean = t_b + 2e-6
  let t_a_edge = t_a - 0.1e-6
  let t_a_clean = t_a + 2e-6
  let t_e_edge = t_e - 0.1e-6
  meas tran square_b avg deviation from=$&t_b_clean to=$&t_a_edge
  meas tran square_a avg deviation from=$&t_a_clean to=$&t_e_edge
  let square_sum = square_sum + square_b*(t_a_edge - t_b_clean) + square_a*(t_e_edge - t_a_clean)
  let length_sum = length_sum + (t_a_edge - t_b_clean) + (t_e_edge - t_a_clean)
  meas tran mean_b avg vdiff from=$&t_b to=$&t_a
  meas tran mean_a avg vdiff from=$&t_a to=$&t_e
  if abs(mean_a - mean_b) > ripple_max
    let ripple_max = abs(mean_a - mean_b)
  end
  let k = k + 1
end
let ripple_rms_mv = sqrt(square_sum/length_sum)*1e3
let ripple_signal_mv = ripple_max*1e3
let vout_mv = mean_period*1e3
print ripple_rms_mv ripple_signal_mv vout_mv
.endc
.end
