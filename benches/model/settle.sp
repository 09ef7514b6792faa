* pewtersense model settle deck: ripple-loop time constant and residue
* ==============================================================================
* settle.sp  ripple per chop period from an unbalanced integrator
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/chop_clock.spice
.include $ROOT/spice/amp.spice

.param tper  = 50u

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
Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty=0.5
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
* VI starts 22 mV above MD, about 1.8 mV at the input, as in the settle bench.
* Only the difference matters, since MD returns to its own level at once.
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

* phase A mean minus phase B mean of each period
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

* time constant from the first two periods less the residue, as the settle bench
let rrl_residue = ripple[periods - 1]
let rrl_tau_us = 50/ln((ripple[0] - rrl_residue)/(ripple[1] - rrl_residue))
let rrl_start_mv = abs(ripple[0])
let rrl_residue_mv = abs(ripple[periods - 1])
print rrl_tau_us rrl_start_mv rrl_residue_mv
.endc
.end
