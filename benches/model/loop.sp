* pewtersense model loop deck: open-loop gain and differential loop crossover
* ==============================================================================
* loop.sp  opamp gain and loop gain, choppers static
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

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
* Amplifier with the differential loop opened at the opamp inputs
* ------------------------------------------------------------------------------
xbias    ibias nbias pbias ncas pcas vdd 0                                  bias
xcore    vip vim g2p g2n outp outn cmc cmc clk chop_en nbias pbias ncas pcas vdd 0 core
xstage2  g2p g2n outp outn plg vdd 0                                        stage2
xcmfb2   outp outn vref plg pbias nbias vdd 0                               cmfb2
xfbnet   inp inn sp sn outp outn 0                                          fbnet
xstep    sp sn vref step_on vdd 0                                           stepgen

Vdiffp vip     sn    dc 0 ac 0
Vdiffn vim     sp    dc 0 ac 0
Idiffp 0       vip   dc 0 ac 0
Idiffn 0       vim   dc 0 ac 0

.control
set num_threads=1
op

* series voltage, then shunt current, combined as in the stability bench
alter vdiffp acmag = 0.5
alter vdiffn acmag = -0.5
ac dec 20 1 100meg
let tv = -(v(sn) - v(sp))/(v(vip) - v(vim))
let aol = mag(v(outp,outn)/(v(vip) - v(vim)))
alter vdiffp acmag = 0
alter vdiffn acmag = 0
alter idiffp acmag = 0.5
alter idiffn acmag = -0.5
ac dec 20 1 100meg
let ixy = -(i(vdiffp) - i(vdiffn))
let ti = -ixy/(1 + ixy)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_fu when loop_db=0 fall=1
meas ac loop_ph find loop_deg at=loop_fu

let aol_db = db(ac1.aol[0])
let loop_dc_db = loop_db[0]
let crossover_khz = loop_fu/1e3
let pm_deg = 180 + loop_ph
print aol_db loop_dc_db crossover_khz pm_deg
.endc
.end
