* pewtersense stability bench: loop gains of the three feedback loops
* ==============================================================================
* stability.sp  series voltage injection, choppers static
* ==============================================================================

.include $ROOT/spice/core.spice

* The amplifier is wired here from its blocks, as in amp.spice, because each
* loop is opened between them. The core stays one block, so every break sits
* on its pins or outside it and holds for the extracted core as well.

* ------------------------------------------------------------------------------
* Supply, bias, reference and static controls
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Ibias  vdd     ibias 1u
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100
Vclk   clk_s   0     0
Rclk   clk_s   clk   1k
Vchop  chop_s  0     0
Rchop  chop_s  chop_en 1k
Vstep  step_s  0     0
Rstep  step_s  step_on 1k

Vinp   inp_s   0     0
Rinp   inp_s   inp   10
Vinn   inn_s   0     0
Rinn   inn_s   inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

* ------------------------------------------------------------------------------
* Amplifier with its three loops opened
* ------------------------------------------------------------------------------
xbias    ibias nbias pbias ncas pcas vdd 0                                  bias
xcore    vip vim g2p g2n outp outn cmc cmc_fb clk chop_en nbias pbias ncas pcas vdd 0 core
xstage2  g2p g2n outp outn plg_in vdd 0                                     stage2
xcmfb2   outp outn vref plg pbias nbias vdd 0                               cmfb2
xfbnet   inp inn sp sn outp outn 0                                          fbnet
xstep    sp sn vref step_on vdd 0                                           stepgen

* differential loop at the opamp inputs
Vdiffp vip     sn    dc 0 ac 0
Vdiffn vim     sp    dc 0 ac 0
Idiffp 0       vip   dc 0 ac 0
Idiffn 0       vim   dc 0 ac 0
* first-stage common-mode loop between the core pins CMC and CMC_FB
Vcm1   cmc_fb  cmc   dc 0 ac 0
Icm1   0       cmc_fb dc 0 ac 0
* output common-mode loop at the stage2 load gates
Vcm2   plg_in  plg   dc 0 ac 0
Icm2   0       plg_in dc 0 ac 0

.control
set num_threads=1
op

* Each loop is run twice, with a series voltage and then a shunt current
* injected at its break. The two ratios combine into the loop gain whatever
* the impedances on either side: T = (Tv Ti - 1)/(Tv + Ti + 2).

* differential loop
alter vdiffp acmag = 0.5
alter vdiffn acmag = -0.5
ac dec 20 10 100meg
let tv = -(v(sn) - v(sp))/(v(vip) - v(vim))
alter vdiffp acmag = 0
alter vdiffn acmag = 0
alter idiffp acmag = 0.5
alter idiffn acmag = -0.5
ac dec 20 10 100meg
let ixy = -(i(vdiffp) - i(vdiffn))
let ti = -ixy/(1 + ixy)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu_diff when loop_db=0 fall=1
meas ac ph_diff find loop_deg at=fu_diff
let pm_diff_deg = 180 + ph_diff
print pm_diff_deg
alter idiffp acmag = 0
alter idiffn acmag = 0

* first-stage common-mode loop
alter vcm1 acmag = 1
ac dec 20 10 100meg
let tv = -v(cmc)/v(cmc_fb)
alter vcm1 acmag = 0
alter icm1 acmag = 1
ac dec 20 10 100meg
let ixy = -i(vcm1)
let ti = -ixy/(1 + ixy)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu_cmfb1 when loop_db=0 fall=1
meas ac ph_cmfb1 find loop_deg at=fu_cmfb1
let pm_cmfb1_deg = 180 + ph_cmfb1
print pm_cmfb1_deg
alter icm1 acmag = 0

* output common-mode loop
alter vcm2 acmag = 1
ac dec 20 10 100meg
let tv = -v(plg)/v(plg_in)
alter vcm2 acmag = 0
alter icm2 acmag = 1
ac dec 20 10 100meg
let ixy = -i(vcm2)
let ti = -ixy/(1 + ixy)
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fu_cmfb2 when loop_db=0 fall=1
meas ac ph_cmfb2 find loop_deg at=fu_cmfb2
let pm_cmfb2_deg = 180 + ph_cmfb2
print pm_cmfb2_deg
.endc
.end
