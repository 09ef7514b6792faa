* pewtersense gain bench: closed-loop gain at 0, 25 and 50 mV, chopping
* ==============================================================================
* gain.sp  closed-loop gain in two input segments
* ==============================================================================

.include $ROOT/benches/chop_clock.spice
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
Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty=0.5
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

* The figures are means over whole periods, so the truncation tolerance is
* raised and the step bounded at 500 ns.
.options trtol=20

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) i(vdd)
tran 50n 550u 0 500n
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
