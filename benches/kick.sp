* pewtersense kick bench: ripple after an input step while chopping
* ==============================================================================
* kick.sp  largest period ripple after a 50 mV input step
* ==============================================================================

.include $ROOT/benches/chop_clock.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice

.param tper  = 50u
.param duty  = 0.5

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Ibias  vdd     ibias 1u
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100

* ------------------------------------------------------------------------------
* Clock and controls, chopping
* ------------------------------------------------------------------------------
Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty={duty}
Rclk   clk_s   clk   1k
Vchop  chop_s  0     {vdd}
Rchop  chop_s  chop_en 1k
Vstep  step_s  0     0
Rstep  step_s  step_on 1k

* ------------------------------------------------------------------------------
* Input step inside phase A, INN at 0 V
* ------------------------------------------------------------------------------
* The step comes 13 us into the phase A of the fifth period, as in the
* datasheet's curve, once the loop has settled from the supply's start.
Vinp   inp_s   0     pwl(0 0 238u 0 238.01u 50m)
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
tran 50n 550u 0 500n
let vdiff = v(outp) - v(outn)

* ripple of each period, phase A mean minus phase B mean
let periods = 11
let ripple = vector(periods)
let k = 0
while k < periods
  let t_b = k*50e-6
  let t_a = t_b + 0.5*50e-6
  let t_e = t_b + 50e-6
  meas tran mean_b avg vdiff from=$&t_b to=$&t_a
  meas tran mean_a avg vdiff from=$&t_a to=$&t_e
  let ripple[k] = (mean_a - mean_b)*1e3
  let k = k + 1
end
print ripple

* The period holding the step carries the step itself and is left out.
let ripple_before_mv = ripple[3]
let ripple_kick_mv = 0
let k = 5
while k < periods
  if abs(ripple[k]) > ripple_kick_mv
    let ripple_kick_mv = abs(ripple[k])
  end
  let k = k + 1
end
let ripple_end_mv = ripple[periods - 1]
print ripple_before_mv ripple_kick_mv ripple_end_mv
.endc
.end
