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
* Each 10 ns edge and the 30 ns after it carry a breakpoint every 1 ns. The
* kit's OSDI transistors restart Newton from a rejected solution, and a long
* rejected step across a chop_driver transition sends that restart to NaN
* (see the time-step note). The waveform is the same 10 ns ramp as a pulse.
Vclk   clk_s   0     pwl(
+ 0 0 {1n} {0.1*vdd} {2n} {0.2*vdd} {3n} {0.3*vdd} {4n} {0.4*vdd} {5n} {0.5*vdd} {6n} {0.6*vdd} {7n} {0.7*vdd}
+ {8n} {0.8*vdd} {9n} {0.9*vdd} {10n} {vdd} {11n} {vdd} {12n} {vdd} {13n} {vdd} {14n} {vdd} {15n} {vdd}
+ {16n} {vdd} {17n} {vdd} {18n} {vdd} {19n} {vdd} {20n} {vdd} {21n} {vdd} {22n} {vdd} {23n} {vdd}
+ {24n} {vdd} {25n} {vdd} {26n} {vdd} {27n} {vdd} {28n} {vdd} {29n} {vdd} {30n} {vdd} {31n} {vdd}
+ {32n} {vdd} {33n} {vdd} {34n} {vdd} {35n} {vdd} {36n} {vdd} {37n} {vdd} {38n} {vdd} {39n} {vdd}
+ {40n} {vdd} {duty*tper+1n} {0.9*vdd} {duty*tper+2n} {0.8*vdd} {duty*tper+3n} {0.7*vdd} {duty*tper+4n} {0.6*vdd} {duty*tper+5n} {0.5*vdd} {duty*tper+6n} {0.4*vdd} {duty*tper+7n} {0.3*vdd}
+ {duty*tper+8n} {0.2*vdd} {duty*tper+9n} {0.1*vdd} {duty*tper+10n} 0 {duty*tper+11n} 0 {duty*tper+12n} 0 {duty*tper+13n} 0 {duty*tper+14n} 0 {duty*tper+15n} 0
+ {duty*tper+16n} 0 {duty*tper+17n} 0 {duty*tper+18n} 0 {duty*tper+19n} 0 {duty*tper+20n} 0 {duty*tper+21n} 0 {duty*tper+22n} 0 {duty*tper+23n} 0
+ {duty*tper+24n} 0 {duty*tper+25n} 0 {duty*tper+26n} 0 {duty*tper+27n} 0 {duty*tper+28n} 0 {duty*tper+29n} 0 {duty*tper+30n} 0 {duty*tper+31n} 0
+ {duty*tper+32n} 0 {duty*tper+33n} 0 {duty*tper+34n} 0 {duty*tper+35n} 0 {duty*tper+36n} 0 {duty*tper+37n} 0 {duty*tper+38n} 0 {duty*tper+39n} 0
+ {duty*tper+40n} 0 {tper} 0) r=0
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
