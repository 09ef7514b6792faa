* ==============================================================================
* logic_edge.spice  logic input edge with resolved steps
* ==============================================================================

* One 10 ns edge of height dir*vdd at time t, with a breakpoint every 1 ns over
* the edge and the 30 ns after it, as in chop_clock. Sources in series add up,
* so a pulse is two of them.
.subckt logic_edge hi lo vdd=1.2 t=0 dir=1
Vedge  hi      lo    pwl(0 0 {t} 0 {t+1n} {0.1*dir*vdd} {t+2n} {0.2*dir*vdd} {t+3n} {0.3*dir*vdd}
+ {t+4n} {0.4*dir*vdd} {t+5n} {0.5*dir*vdd} {t+6n} {0.6*dir*vdd} {t+7n} {0.7*dir*vdd} {t+8n} {0.8*dir*vdd}
+ {t+9n} {0.9*dir*vdd} {t+10n} {dir*vdd} {t+11n} {dir*vdd} {t+12n} {dir*vdd} {t+13n} {dir*vdd} {t+14n} {dir*vdd}
+ {t+15n} {dir*vdd} {t+16n} {dir*vdd} {t+17n} {dir*vdd} {t+18n} {dir*vdd} {t+19n} {dir*vdd} {t+20n} {dir*vdd}
+ {t+21n} {dir*vdd} {t+22n} {dir*vdd} {t+23n} {dir*vdd} {t+24n} {dir*vdd} {t+25n} {dir*vdd} {t+26n} {dir*vdd}
+ {t+27n} {dir*vdd} {t+28n} {dir*vdd} {t+29n} {dir*vdd} {t+30n} {dir*vdd} {t+31n} {dir*vdd} {t+32n} {dir*vdd}
+ {t+33n} {dir*vdd} {t+34n} {dir*vdd} {t+35n} {dir*vdd} {t+36n} {dir*vdd} {t+37n} {dir*vdd} {t+38n} {dir*vdd}
+ {t+39n} {dir*vdd} {t+40n} {dir*vdd})
.ends logic_edge
