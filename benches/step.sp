* pewtersense step bench: test-mode step at 0 and 50 mV input
* ==============================================================================
* step.sp  whole circuit through the controller's test sequence
* ==============================================================================

.include $ROOT/benches/chop_clock.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/build/controller/controller.spice
.include $ROOT/spice/pewtersense.spice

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
* Clock, reset and test request
* ------------------------------------------------------------------------------
Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty=0.5
Rclk   clk_s   clk   1k
Vrst   rst_s   0     pwl(0 0 10u 0 {10u+tedge} {vdd})
Rrst   rst_s   rst_n 1k
Vtest  test_s  0     pwl(0 0 110u 0 {110u+tedge} {vdd} 660u {vdd} {660u+tedge} 0 760u 0 {760u+tedge} {vdd})
Rtest  test_s  test  1k

* ------------------------------------------------------------------------------
* Shunt inputs and output loads
* ------------------------------------------------------------------------------
Vinp   inp_s   0     pwl(0 0 700u 0 {700u+tedge} 50m)
Rinp   inp_s   inp   10
Vinn   inn_s   0     0
Rinn   inn_s   inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut vdd 0 inp inn outp outn vref ibias clk rst_n test read_off read_on pewtersense

* Backward Euler: the controller's cell outputs switch in well under 1 ns, and a
* rejected second-order step across them can send the kit's transistor models to NaN.
.options maxord=1

.control
set num_threads=1
save v(outp) v(outn) v(read_off) v(read_on)
tran 20n 1320u 0 1u
let vstep = v(outn) - v(outp)

* one test sequence at 0 mV, one at 50 mV, each read in the second half of its windows
let cycle = 1
while cycle < 3
  meas tran toff when v(read_off)=0.5 fall=$&cycle
  meas tran ton  when v(read_on)=0.5 rise=$&cycle
  let toff1 = toff - 50u
  let ton1  = ton + 50u
  let ton2  = ton + 100u
  meas tran voff avg vstep from=$&toff1 to=$&toff
  meas tran von  avg vstep from=$&ton1  to=$&ton2
  let step_mv = (von - voff)*1e3
  print step_mv
  let cycle = cycle + 1
end
.endc
.end
