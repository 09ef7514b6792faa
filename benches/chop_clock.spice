* ==============================================================================
* chop_clock.spice  chop clock source with resolved edges
* ==============================================================================

* Each 10 ns edge and the 30 ns after it carry a breakpoint every 1 ns, so no
* step spans a chop_driver transition (see the time-step note). The period
* starts 40 ns after a rising edge because the first step after the repeat
* point of a PWL is not held to its breakpoints.
.subckt chop_clock out vdd=1.2 tper=50u duty=0.5
Vclk   out     0     pwl(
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
.ends chop_clock
