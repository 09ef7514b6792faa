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
* The choppers are frozen the way the test mode freezes them, with chop_en low.
* The ripple loop then holds: its sense is reset and its integrator floats. With
* chop_en high and CLK held, the loop would close through the sense capacitors
* and its high-gain OTA, which read as 27 dB less first-stage gain at 1 Hz.
Vclk   clk_s   0     {vdd}
Rclk   clk_s   clk   1k
Vchop  chop_s  0     0
Rchop  chop_s  chop_en 1k

* ------------------------------------------------------------------------------
* Differential drive at the summing-node common mode
* ------------------------------------------------------------------------------
* The summing nodes sit near 36 mV with the input common mode at 0 V. A DC
* servo from G2P-G2N back to the inputs holds the stage at balance, because the
* loop's integrator, held in this bench, leaves a few hundred microvolts at the
* input that would rail stage2. Its corner is far below the 1 Hz reading.
Eerr   err     0     g2p g2n 1000
Rservo err     trim  1g
Cservo trim    0     1
Eip    vip_d   0     vol='0.036 - v(trim)/2'
Eim    vim_d   0     vol='0.036 + v(trim)/2'
Vip    vip_s   vip_d dc 0 ac 0.5
Rip    vip_s   vip   10k
Vim    vim_s   vim_d dc 0 ac -0.5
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
let trim_uv = v(trim)*1e6
print g2_cm_mv g2_diff_mv trim_uv

ac dec 10 1 10
let gain = abs((v(g2p) - v(g2n))/(v(vip) - v(vim)))
let gain_db = db(gain[0])
print gain_db
.endc
.end
