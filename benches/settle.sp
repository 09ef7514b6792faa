* pewtersense settle bench: ripple-reduction loop from an unbalanced start
* ==============================================================================
* settle.sp  loop settling, overshoot and time constant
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
* Inputs shorted at 0 V
* ------------------------------------------------------------------------------
Vin    in_s    0     0
Rinp   in_s    inp   10
Rinn   in_s    inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut inp inn outp outn vref ibias clk chop_en step_on vdd 0 amp

* ------------------------------------------------------------------------------
* Integrator off balance
* ------------------------------------------------------------------------------
* Nominal devices have no offset to settle from, so VI starts 22 mV above MD.
* Through Gm4 that is 1.8 mV at the input (an op run with VI forced 25 mV above
* MD moves the output by 20.4 mV at tt). The common-mode feedback returns MD to
* its own level at once and VI follows it through CI, so only the difference
* matters.
* The nets carry the names of the extracted core (xrrl_vi), where the rows run,
* so a --schematic run of this deck finds no such nodes.
.ic v(xdut.xcore.xrrl_vi)=0.172 v(xdut.xcore.xrrl_md)=0.15

* The figures are means over whole periods, so the truncation tolerance is
* raised and the step bounded at 500 ns.
.options trtol=20

.control
set num_threads=1
save v(outp) v(outn)
tran 50n 400u 0 500n
let vdiff = v(outp) - v(outn)

* ripple of each chop period: phase A mean minus phase B mean
let periods = 8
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

* settling: end of the last period outside 10 % of the first period's ripple
let start = ripple[0]
let direction = 1
if start < 0
  let direction = -1
end
let bound = 0.1*abs(start)
let tsettle = 0
let overshoot = 0
let k = 0
while k < periods
  if abs(ripple[k]) > bound
    let tsettle = (k + 1)*50e-6
  end
  if -ripple[k]*direction > overshoot
    let overshoot = -ripple[k]*direction
  end
  let k = k + 1
end
let rrl_settle_us = tsettle*1e6
let overshoot_pct = overshoot/abs(start)*100

* time constant from the first two periods, less the residue
let rrl_residue = ripple[periods - 1]
let rrl_tau_us = 50/ln((ripple[0] - rrl_residue)/(ripple[1] - rrl_residue))
let rrl_start_mv = abs(start)
let rrl_residue_mv = abs(ripple[periods - 1])
print rrl_settle_us overshoot_pct rrl_tau_us rrl_start_mv rrl_residue_mv
.endc
.end
