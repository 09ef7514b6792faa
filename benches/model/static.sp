* pewtersense model static deck: unchopped offset, output common mode and swing
* ==============================================================================
* static.sp  choppers frozen, ripple-loop integrator held
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/amp.spice

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Ibias  vdd     ibias 1u
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100

* ------------------------------------------------------------------------------
* Controls, low in the operating points, stepped down in the transient
* ------------------------------------------------------------------------------
* The ripple loop's integrator has no DC path while CHOP_EN is low, so an
* operating point there leaves VI wherever leakage puts it. The transient
* starts as the step deck does, with CLK and CHOP_EN high, where the sense is
* reset and VO joins VI. CHOP_EN then falls, so that the integrator holds.
Vclk   clk_s   0     dc 0 pwl(0 {vdd} 2u {vdd} 3u 0)
Rclk   clk_s   clk   1k
Vchop  chop_s  0     dc 0 pwl(0 {vdd} 1u {vdd} 2u 0)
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

* unchopped offset and common mode, integrator held
save v(outp) v(outn) v(vref)
tran 20n 40u 0 200n
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2 - v(vref)
meas tran vout_zero_v avg vdiff from=30u to=40u
meas tran vocm_v avg vcm from=30u to=40u
print vout_zero_v vocm_v

* The integrator's state is of no account with the outputs at their limits.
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
