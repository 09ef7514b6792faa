* pewtersense offset bench: input offset and CMRR, inputs shorted
* ==============================================================================
* offset.sp  mean output over whole chop periods at 0 and 0.2 V
* ==============================================================================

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
* Each 10 ns edge and the 30 ns after it carry a breakpoint every 1 ns, so no
* step spans a chop_driver transition (see the time-step note). The period
* starts 40 ns after a rising edge because the first step after the repeat
* point of a PWL is not held to its breakpoints.
Vclk   clk_s   0     pwl(
+ 0 {vdd} {duty*tper-40n} {vdd} {duty*tper-40n+1n} {0.9*vdd} {duty*tper-40n+2n} {0.8*vdd} {duty*tper-40n+3n} {0.7*vdd} {duty*tper-40n+4n} {0.6*vdd} {duty*tper-40n+5n} {0.5*vdd} {duty*tper-40n+6n} {0.4*vdd}
+ {duty*tper-40n+7n} {0.3*vdd} {duty*tper-40n+8n} {0.2*vdd} {duty*tper-40n+9n} {0.1*vdd} {duty*tper-40n+10n} 0 {duty*tper-40n+11n} 0 {duty*tper-40n+12n} 0 {duty*tper-40n+13n} 0 {duty*tper-40n+14n} 0
+ {duty*tper-40n+15n} 0 {duty*tper-40n+16n} 0 {duty*tper-40n+17n} 0 {duty*tper-40n+18n} 0 {duty*tper-40n+19n} 0 {duty*tper-40n+20n} 0 {duty*tper-40n+21n} 0 {duty*tper-40n+22n} 0
+ {duty*tper-40n+23n} 0 {duty*tper-40n+24n} 0 {duty*tper-40n+25n} 0 {duty*tper-40n+26n} 0 {duty*tper-40n+27n} 0 {duty*tper-40n+28n} 0 {duty*tper-40n+29n} 0 {duty*tper-40n+30n} 0
+ {duty*tper-40n+31n} 0 {duty*tper-40n+32n} 0 {duty*tper-40n+33n} 0 {duty*tper-40n+34n} 0 {duty*tper-40n+35n} 0 {duty*tper-40n+36n} 0 {duty*tper-40n+37n} 0 {duty*tper-40n+38n} 0
+ {duty*tper-40n+39n} 0 {duty*tper-40n+40n} 0 {tper-40n} 0 {tper-40n+1n} {0.1*vdd} {tper-40n+2n} {0.2*vdd} {tper-40n+3n} {0.3*vdd} {tper-40n+4n} {0.4*vdd} {tper-40n+5n} {0.5*vdd}
+ {tper-40n+6n} {0.6*vdd} {tper-40n+7n} {0.7*vdd} {tper-40n+8n} {0.8*vdd} {tper-40n+9n} {0.9*vdd} {tper-40n+10n} {vdd} {tper-40n+11n} {vdd} {tper-40n+12n} {vdd} {tper-40n+13n} {vdd}
+ {tper-40n+14n} {vdd} {tper-40n+15n} {vdd} {tper-40n+16n} {vdd} {tper-40n+17n} {vdd} {tper-40n+18n} {vdd} {tper-40n+19n} {vdd} {tper-40n+20n} {vdd} {tper-40n+21n} {vdd}
+ {tper-40n+22n} {vdd} {tper-40n+23n} {vdd} {tper-40n+24n} {vdd} {tper-40n+25n} {vdd} {tper-40n+26n} {vdd} {tper-40n+27n} {vdd} {tper-40n+28n} {vdd} {tper-40n+29n} {vdd}
+ {tper-40n+30n} {vdd} {tper-40n+31n} {vdd} {tper-40n+32n} {vdd} {tper-40n+33n} {vdd} {tper-40n+34n} {vdd} {tper-40n+35n} {vdd} {tper-40n+36n} {vdd} {tper-40n+37n} {vdd}
+ {tper-40n+38n} {vdd} {tper-40n+39n} {vdd} {tper} {vdd}) r=0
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
