* pewtersense model comparison deck: 10 mV input step on transistors
* ==============================================================================
* step.sp  settled output of the chopped amplifier
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/chop_clock.spice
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
* The amplifier is driven without the controller, with CHOP_EN held high and
* STEP_ON low as in normal operation, because only the analog path is compared.
Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty=0.5
Rclk   clk_s   clk   1k
Vchop  chop_s  0     {vdd}
Rchop  chop_s  chop_en 1k
Vstep  step_s  0     0
Rstep  step_s  step_on 1k

* ------------------------------------------------------------------------------
* 10 mV step on INP at 50 us, INN at 0 V
* ------------------------------------------------------------------------------
Vinp   inp_s   0     pwl(0 0 50u 0 {50u+tedge} 10m)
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
save v(outp) v(outn)
tran 50n 250u 0 500n
let vdiff = v(outp) - v(outn)

* two whole chop periods, 100 us after the step
meas tran vout_step_v avg vdiff from=150u to=250u
print vout_step_v
.endc
.end
