* pewtersense gain bench: closed-loop gain at 0, 25 and 50 mV, chopping
* ==============================================================================
* gain.sp  closed-loop gain in two input segments
* ==============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice

.param tper  = 50u
.param tedge = 10n

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Ibias  vdd     ibias 1u
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------
* Each 10 ns edge and the 30 ns after it carry a breakpoint every 1 ns, so no
* step spans a chop_driver transition (see the time-step note). The period
* starts 40 ns after a rising edge because the first step after the repeat
* point of a PWL is not held to its breakpoints.
Vclk   clk_s   0     pwl(
+ 0 {vdd} {tper/2-40n} {vdd} {tper/2-40n+1n} {0.9*vdd} {tper/2-40n+2n} {0.8*vdd} {tper/2-40n+3n} {0.7*vdd} {tper/2-40n+4n} {0.6*vdd} {tper/2-40n+5n} {0.5*vdd} {tper/2-40n+6n} {0.4*vdd}
+ {tper/2-40n+7n} {0.3*vdd} {tper/2-40n+8n} {0.2*vdd} {tper/2-40n+9n} {0.1*vdd} {tper/2-40n+10n} 0 {tper/2-40n+11n} 0 {tper/2-40n+12n} 0 {tper/2-40n+13n} 0 {tper/2-40n+14n} 0
+ {tper/2-40n+15n} 0 {tper/2-40n+16n} 0 {tper/2-40n+17n} 0 {tper/2-40n+18n} 0 {tper/2-40n+19n} 0 {tper/2-40n+20n} 0 {tper/2-40n+21n} 0 {tper/2-40n+22n} 0
+ {tper/2-40n+23n} 0 {tper/2-40n+24n} 0 {tper/2-40n+25n} 0 {tper/2-40n+26n} 0 {tper/2-40n+27n} 0 {tper/2-40n+28n} 0 {tper/2-40n+29n} 0 {tper/2-40n+30n} 0
+ {tper/2-40n+31n} 0 {tper/2-40n+32n} 0 {tper/2-40n+33n} 0 {tper/2-40n+34n} 0 {tper/2-40n+35n} 0 {tper/2-40n+36n} 0 {tper/2-40n+37n} 0 {tper/2-40n+38n} 0
+ {tper/2-40n+39n} 0 {tper/2-40n+40n} 0 {tper-40n} 0 {tper-40n+1n} {0.1*vdd} {tper-40n+2n} {0.2*vdd} {tper-40n+3n} {0.3*vdd} {tper-40n+4n} {0.4*vdd} {tper-40n+5n} {0.5*vdd}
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
* Input steps 0, 25 and 50 mV, INN at 0 V
* ------------------------------------------------------------------------------
Vinp   inp_s   0     pwl(0 0 250u 0 {250u+tedge} 25m 400u 25m {400u+tedge} 50m)
Rinp   inp_s   inp   10
Vinn   inn_s   0     0
Rinn   inn_s   inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut inp inn outp outn vref ibias clk chop_en step_on vdd 0 amp

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) i(vdd)
tran 20n 550u 0 200n
let vdiff = v(outp) - v(outn)
let vin_diff = v(inp) - v(inn)

* means over two whole chop periods at the end of each segment
meas tran vo0 avg vdiff from=150u to=250u
meas tran vo1 avg vdiff from=300u to=400u
meas tran vo2 avg vdiff from=450u to=550u
meas tran vi0 avg vin_diff from=150u to=250u
meas tran vi1 avg vin_diff from=300u to=400u
meas tran vi2 avg vin_diff from=450u to=550u
meas tran id0 avg i(vdd)       from=150u to=250u
meas tran id2 avg i(vdd)       from=450u to=550u

let gain_vv = (vo1 - vo0)/(vi1 - vi0)
print gain_vv
let gain_vv = (vo2 - vo1)/(vi2 - vi1)
print gain_vv
let vout_fs_mv = vo2*1e3
let idd_zero_ua = -id0*1e6
let idd_fs_ua = -id2*1e6
print vout_fs_mv idd_zero_ua idd_fs_ua
.endc
.end
