* pewtersense residue bench: ripple left while the loop holds a 3-sigma correction
* ==============================================================================
* residue.sp  ripple left for a 3-sigma correction of either sign
* ==============================================================================

.include $ROOT/benches/chop_clock.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice

.param tper  = 50u
.param duty  = 0.5

* ------------------------------------------------------------------------------
* Current of a 3-sigma first-stage offset
* ------------------------------------------------------------------------------
* 1.8 mV times gm1 of the input pair (fc_stage M1), read from an operating point
* of the schematic with CLK and CHOP_EN high: 89.7 uS at tt, 109.6 uS at
* slow_cold and 78.4 uS at fast_hot. The corner is told by its supply. Each
* source carries half of it, since it leaves one folding node and enters the other.
.param ioffset = {vdd > 1.26 ? 141n : (vdd > 1.14 ? 161.5n : 197n)}

* Integrator preset near the correction that the injected current needs, so
* that the run reads the loop's steady state rather than its settling
.param vi_preset = {vdd > 1.26 ? 25.0m : (vdd > 1.14 ? 25.2m : 26.1m)}

* ------------------------------------------------------------------------------
* Supply, bias, reference and clock
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Vref   vref_s  0     0.40
Rref   vref_s  vref  100

Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty={duty}
Rclk   clk_s   clk   1k
Vchop  chop_s  0     {vdd}
Rchop  chop_s  chop_en 1k
Vstep  step_s  0     0
Rstep  step_s  step_on 1k

Vin    in_s    0     0

* ------------------------------------------------------------------------------
* Two amplifiers, one for each sign of the offset current
* ------------------------------------------------------------------------------
* The current is put between the folding nodes, so it is differential as the
* input pair's own would be. Both amplifiers run in one transient, which is
* shorter than two runs in turn.
Ibiasp vdd     ibiasp 1u
Cbiasp ibiasp  0      1p
Rinpp  in_s    inpp   10
Rinnp  in_s    innp   10
Cloadpp outpp  0      2p
Cloadnp outnp  0      2p
xdutp  inpp innp outpp outnp vref ibiasp clk chop_en step_on vdd 0 amp
Iinjp  xdutp.xcore.foldn xdutp.xcore.foldp {ioffset/2}

Ibiasn vdd     ibiasn 1u
Cbiasn ibiasn  0      1p
Rinpn  in_s    inpn   10
Rinnn  in_s    innn   10
Cloadpn outpn  0      2p
Cloadnn outnn  0      2p
xdutn  inpn innn outpn outnn vref ibiasn clk chop_en step_on vdd 0 amp
Iinjn  xdutn.xcore.foldp xdutn.xcore.foldn {ioffset/2}

* The nets carry the names of the extracted core (xrrl_vi), where the rows run.
.ic v(xdutp.xcore.xrrl_vi)={0.3 + vi_preset} v(xdutp.xcore.xrrl_md)=0.3
.ic v(xdutn.xcore.xrrl_vi)={0.3 - vi_preset} v(xdutn.xcore.xrrl_md)=0.3

* The figures are means over whole periods, so the truncation tolerance is
* raised and the step bounded at 500 ns.
.options trtol=20

.control
set num_threads=1
save v(outpp) v(outnp) v(outpn) v(outnn)
tran 50n 250u 0 500n
let vdiffp = v(outpp) - v(outnp)
let vdiffn = v(outpn) - v(outnn)

* ripple of each period, phase A mean minus phase B mean
let periods = 5
let ripplep = vector(periods)
let ripplen = vector(periods)
let k = 0
while k < periods
  let t_b = k*50e-6
  let t_a = t_b + 0.5*50e-6
  let t_e = t_b + 50e-6
  meas tran mean_b avg vdiffp from=$&t_b to=$&t_a
  meas tran mean_a avg vdiffp from=$&t_a to=$&t_e
  let ripplep[k] = (mean_a - mean_b)*1e3
  meas tran mean_b avg vdiffn from=$&t_b to=$&t_a
  meas tran mean_a avg vdiffn from=$&t_a to=$&t_e
  let ripplen[k] = (mean_a - mean_b)*1e3
  let k = k + 1
end
print ripplep ripplen

* residue: the last period, once for each sign
let rrl_residue_mv = ripplep[periods - 1]
print rrl_residue_mv
let rrl_residue_mv = ripplen[periods - 1]
print rrl_residue_mv
.endc
.end
