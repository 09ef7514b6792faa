* pewtersense core bench: first-stage DC gain, choppers static
* ==============================================================================
* core.sp  chopped first stage alone, loaded by stage2
* ==============================================================================

* The bias block and the stage2 load are schematics: only the core is drawn.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/stage2.spice
.include $ROOT/build/netlist/cmfb2.spice

* ------------------------------------------------------------------------------
* Supply, bias, reference and static controls
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Ibias  vdd     ibias 1u
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100
* The choppers are held in phase B with chop_en high: the loop's sense is then
* reset and the hold switch joins VI to the OTA output, which defines it at DC.
Vclk   clk_s   0     {vdd}
Rclk   clk_s   clk   1k
Vchop  chop_s  0     {vdd}
Rchop  chop_s  chop_en 1k

* ------------------------------------------------------------------------------
* Differential drive at the summing-node common mode
* ------------------------------------------------------------------------------
* The summing nodes sit near 36 mV with the input common mode at 0 V.
Vip    vip_s   0     dc 0.036 ac 0.5
Rip    vip_s   vip   10k
Vim    vim_s   0     dc 0.036 ac -0.5
Rim    vim_s   vim   10k

* ------------------------------------------------------------------------------
* Core with cmfb1 closed through its two pins, stage2 as its load
* ------------------------------------------------------------------------------
xcore   vip vim g2p g2n outp outn cmc cmc clk chop_en nbias pbias ncas pcas vdd 0 core
xbias   ibias nbias pbias ncas pcas vdd 0                             bias
xstage2 g2p g2n outp outn plg vdd 0                                   stage2
xcmfb2  outp outn vref plg pbias nbias vdd 0                          cmfb2
Cloadp  outp    0     2p
Cloadn  outn    0     2p

.control
set num_threads=1
op
let g2_cm_mv = (v(g2p) + v(g2n))/2*1e3
let g2_diff_mv = (v(g2p) - v(g2n))*1e3
print g2_cm_mv g2_diff_mv

ac dec 10 1 10
let gain = abs((v(g2p) - v(g2n))/(v(vip) - v(vim)))
let gain_db = db(gain[0])
print gain_db
.endc
.end
