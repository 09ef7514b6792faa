* pewtersense model offset deck: chopped residue, inputs shorted at 0 V
* ==============================================================================
* offset.sp  mean output over whole chop periods, nominal devices
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/chop_clock.spice
.include $ROOT/spice/amp.spice

.param tper  = 50u

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Ibias  vdd     ibias 1u
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100

* ------------------------------------------------------------------------------
* Clock and controls, chopping
* ------------------------------------------------------------------------------
Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty=0.5
Rclk   clk_s   clk   1k
Vchop  chop_s  0     {vdd}
Rchop  chop_s  chop_en 1k
Vstep  step_s  0     0
Rstep  step_s  step_on 1k

* ------------------------------------------------------------------------------
* Inputs shorted at 0 V
* ------------------------------------------------------------------------------
Vin    in_s    0     0
Rinp   in_s    inp   10
Rinn   in_s    inn   10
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

* two whole chop periods after settling
meas tran vout_shorted_v avg vdiff from=150u to=250u
print vout_shorted_v
.endc
.end
