* pewtersense noise bench: input-referred noise, choppers static
* ==============================================================================
* noise.sp  .noise estimate at 20 and 100 kHz, choppers held in phase A
* ==============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice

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

* ------------------------------------------------------------------------------
* Inputs at 0 V through the pin resistance, output loads
* ------------------------------------------------------------------------------
Vinp   inp_s   0     dc 0 ac 1
Rinp   inp_s   inp   10
Vinn   inn_s   0     0
Rinn   inn_s   inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut inp inn outp outn vref ibias clk chop_en step_on vdd 0 amp

.control
set num_threads=1
op
noise v(outp,outn) vinp lin 2 20k 100k
setplot noise1

* 20 kHz stands in for the chopped low-frequency noise
let vn_chop_nv = inoise_spectrum[0]*1e9
let vn_nv = inoise_spectrum[1]*1e9
print vn_chop_nv
print vn_nv
.endc
.end
