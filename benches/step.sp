* pewtersense step bench: test-mode step at 0 and 50 mV input
* ==============================================================================
* step.sp  whole circuit through two controller test sequences
* ==============================================================================

.include $ROOT/benches/chop_clock.spice
.include $ROOT/benches/logic_edge.spice
.include $ROOT/benches/edge_steps.spice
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
Rclk   clk_s   clk     1k

* The routed controller's flops switch in the middle of each CLK edge. With
* 1 ns steps there, a rejected step restarted from the rejected state and the
* run stopped with a time step too small at a few edges (tt, slow_cold).
Xsteps edge_steps tper={tper} duty=0.5
Xrst   rst_s   0       logic_edge vdd={vdd} t=10u
Rrst   rst_s   rst_n   1k

* TEST is low across the rising edge at 450 us only. The first sequence then
* leaves READ_ON at 550 us, after its reading window, passes EXIT until 650 us,
* and the second starts after one clock of RUN.
Xtest1 test_s  test_a  logic_edge vdd={vdd} t=20u
Xtest2 test_a  test_b  logic_edge vdd={vdd} t=415u dir=-1
Xtest3 test_b  0       logic_edge vdd={vdd} t=465u
Rtest  test_s  test    1k

* ------------------------------------------------------------------------------
* Shunt inputs and output loads
* ------------------------------------------------------------------------------
* 0 mV through the first sequence, 50 mV from the end of its READ_ON window
Vinp   inp_s   0     pwl(0 0 560u 0 {560u+tedge} 50m)
Rinp   inp_s   inp   10
Vinn   inn_s   0     0
Rinn   inn_s   inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut vdd 0 inp inn outp outn vref ibias clk rst_n test read_off read_on pewtersense

* Backward Euler: the controller's cell outputs switch in well under 1 ns, and a
* rejected second-order step across them can send the kit's transistor models to NaN.
* The truncation tolerance is raised from 7 to 100 because the 1 ns breakpoints
* of every clock and logic edge already hold the steps across them short, and
* the figures are means of settled outputs.
.options maxord=1 trtol=100 klu

.control
set num_threads=1
save v(outp) v(outn) v(read_off) v(read_on) v(xdut.xamp.xcore.xrrl_vi) v(xdut.xamp.xcore.xrrl_md)
tran 20n 1050u 0 5u
let vstep = v(outn) - v(outp)

* The ripple loop's correction is VI - MD, the integrator's voltage across Gm4,
* as the integrator holds it while chopping is stopped. It is read through the
* extracted core's net names and turned into input microvolts with the ratio
* of an op run at tt, 39.1 uV of input for each mV.
let rrl_mv = (v(xdut.xamp.xcore.xrrl_vi) - v(xdut.xamp.xcore.xrrl_md))*1e3

let sequence = 1
while sequence < 3

  * reading windows, the last clock of READ_OFF and the first of READ_ON, which
  * opens 1.5 clocks after step_on rose
  meas tran off_to  when v(read_off)=0.5 fall=$&sequence
  meas tran on_edge when v(read_on)=0.5  rise=$&sequence
  let off_from = off_to - 50u
  let on_from  = on_edge
  let on_to    = on_edge + 50u

  * readings
  meas tran voff avg vstep from=$&off_from to=$&off_to
  meas tran von  avg vstep from=$&on_from  to=$&on_to
  let step_mv = (von - voff)*1e3
  print step_mv

  * loop correction held in each window, and its drift between them
  meas tran rrl_off avg rrl_mv from=$&off_from to=$&off_to
  meas tran rrl_on  avg rrl_mv from=$&on_from  to=$&on_to
  let rrl_off_uv  = rrl_off*39.1
  let rrl_on_uv   = rrl_on*39.1
  let rrl_hold_uv = rrl_on_uv - rrl_off_uv
  print rrl_off_uv rrl_on_uv rrl_hold_uv

  * nothing carries over to the next sequence
  unlet off_to on_edge off_from on_from on_to voff von step_mv
  unlet rrl_off rrl_on rrl_off_uv rrl_on_uv rrl_hold_uv
  let sequence = sequence + 1
end
.endc
.end
