* pewtersense offset bench: input offset and CMRR, inputs shorted
* ==============================================================================
* offset.sp  mean output and ripple over whole chop periods at 0 and 0.2 V
* ==============================================================================

.include $ROOT/benches/chop_clock.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice

.param tper  = 50u
.param tedge = 10n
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

* ------------------------------------------------------------------------------
* Integrator preset at balance
* ------------------------------------------------------------------------------
* The integrator starts balanced, so each sample settles only its own
* correction. From a supply ramp the amplifier's own start-up can leave up to
* 66 mV across it (3 of 30 samples at tt), which the loop slews out only after
* about 450 us (doc/notes/loop_startup_kick.rst).
.ic v(xdut.xcore.xrrl_vi)=0.3 v(xdut.xcore.xrrl_md)=0.3

* The figures are means over whole periods, so the truncation tolerance is
* raised and the step bounded at 500 ns: a sample then runs in about 60 s.
.options trtol=20

.control
set num_threads=1
save v(outp) v(outn)
tran 50n 450u 0 500n
let vdiff = v(outp) - v(outn)

* Two whole chop periods at the end of the first common mode, by when the loop
* has settled, and one at the end of the second, which needs only the amplifier
* to follow the common-mode step.
meas tran vo_low  avg vdiff from=250u to=350u
meas tran vo_high avg vdiff from=400u to=450u
let vos_uv = vo_low/10*1e6
let vos_high_uv = vo_high/10*1e6
let cmrr_db = 20*log10(0.2/abs((vo_high - vo_low)/10))
print vos_uv vos_high_uv cmrr_db

* ripple, signed: phase A mean minus phase B mean over the same periods (CLK
* high, phase B, for the first 52 % of each period)
meas tran low_b1  avg vdiff from=250u to=276u
meas tran low_a1  avg vdiff from=276u to=300u
meas tran low_b2  avg vdiff from=300u to=326u
meas tran low_a2  avg vdiff from=326u to=350u
meas tran high_b1 avg vdiff from=400u to=426u
meas tran high_a1 avg vdiff from=426u to=450u
let ripple_mv = (low_a1 - low_b1 + low_a2 - low_b2)/2*1e3
let ripple_high_mv = (high_a1 - high_b1)*1e3
print ripple_mv ripple_high_mv
.endc
.end
