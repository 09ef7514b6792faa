* pewtersense model static deck: unchopped offset, output common mode and swing
* ==============================================================================
* static.sp  operating points with the choppers frozen
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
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
* Inputs at 0 V, then 0.15 V on one side to drive the outputs to their limits
* ------------------------------------------------------------------------------
Vinp   inp_s   0     0
Rinp   inp_s   inp   10
Vinn   inn_s   0     0
Rinn   inn_s   inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut inp inn outp outn vref ibias clk chop_en step_on vdd 0 amp

.control
set num_threads=1
op
let vout_zero_v = v(outp) - v(outn)
let vocm_v = (v(outp) + v(outn))/2 - v(vref)
print vout_zero_v vocm_v

alter vinp dc = 0.15
op
let outp_high_v = v(outp)
let outn_low_v = v(outn)
print outp_high_v outn_low_v

alter vinp dc = 0
alter vinn dc = 0.15
op
let outp_low_v = v(outp)
let outn_high_v = v(outn)
print outp_low_v outn_high_v
.endc
.end
