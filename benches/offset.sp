* pewtersense offset bench: input offset and CMRR, inputs shorted
* ==============================================================================
* offset.sp  mean output over whole chop periods at 0 and 0.2 V
* ==============================================================================

.include $ROOT/benches/chop_clock.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice

.param tper  = 50u
.param tedge = 10n
.param duty  = 0.505

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Ibias  vdd     ibias 1u
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100

* ------------------------------------------------------------------------------
* Clock at the duty-cycle limit, chopping
* ------------------------------------------------------------------------------
Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty={duty}
Rclk   clk_s   clk   1k
Vchop  chop_s  0     {vdd}
Rchop  chop_s  chop_en 1k
Vstep  step_s  0     0
Rstep  step_s  step_on 1k

* ------------------------------------------------------------------------------
* Inputs shorted, common mode 0 V then 0.2 V
* ------------------------------------------------------------------------------
Vcm    cm_s    0     pwl(0 0 350u 0 {350u+tedge} 0.2)
Rinp   cm_s    inp   10
Rinn   cm_s    inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut inp inn outp outn vref ibias clk chop_en step_on vdd 0 amp

.control
set num_threads=1
save v(outp) v(outn)
tran 20n 650u 0 200n
let vdiff = v(outp) - v(outn)

* four whole chop periods at each common mode
meas tran vo_low  avg vdiff from=150u to=350u
meas tran vo_high avg vdiff from=450u to=650u
let vos_uv = vo_low/10*1e6
let vos_high_uv = vo_high/10*1e6
let cmrr_db = 20*log10(0.2/abs((vo_high - vo_low)/10))
print vos_uv vos_high_uv cmrr_db
.endc
.end
