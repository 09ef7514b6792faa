* pewtersense step bench: test-mode step at 0 and 50 mV input
* ==============================================================================
* step.sp  whole circuit through the controller's test sequence
* ==============================================================================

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
* Each 10 ns edge and the 30 ns after it carry a breakpoint every 1 ns, so no
* step spans a chop_driver transition (see the time-step note). The period
* starts 40 ns after a rising edge because the first step after the repeat
* point of a PWL is not held to its breakpoints.
Vclk   clk_s   0     pwl(
+ 0 {vdd} {tper/2-40n} {vdd} {tper/2-40n+1n} {0.9*vdd} {tper/2-40n+2n} {0.8*vdd} {tper/2-40n+3n} {0.7*vdd} {tper/2-40n+4n} {0.6*vdd} {tper/2-40n+5n} {0.5*vdd} {tper/2-40n+6n} {0.4*vdd}
+ {tper/2-40n+7n} {0.3*vdd} {tper/2-40n+8n} {0.2*vdd} {tper/2-40n+9n} {0.1*vdd} {tper/2-40n+10n} 0 {tper/2-40n+11n} 0 {tper/2-40n+12n} 0 {tper/2-40n+13n} 0 {tper/2-40n+14n} 0
+ {tper/2-40n+15n} 0 {tper/2-40n+16n} 0 {tper/2-40n+17n} 0 {tper/2-40n+18n} 0 {tper/2-40n+19n} 0 {tper/2-40n+20n} 0 {tper/2-40n+21n} 0 {tper/2-40n+22n} 0
+ {tper/2-40n+23n} 0 {tper/2-40n+24n} 0 {tper/2-40n+25n} 0 {tper/2-40n+26n} 0 {tper/2-40n+27n} 0 {tper/2-40n+28n} 0 {tper/2-40n+29n} 0 {tper/2-40n+30n} 0
+ {tper/2-40n+31n} 0 {tper/2-40n+32n} 0 {tper/2-40n+33n} 0 {tper/2-40n+34n} 0 {tper/2-40n+35n} 0 {tper/2-40n+36n} 0 {tper/2-40n+37n} 0 {tper/2-40n+38n} 0
+ {tper/2-40n+39n} 0 {tper/2-40n+40n} 0 {tper-40n} 0 {tper-40n+1n} {0.1*vdd} {tper-40n+2n} {0.2*vdd} {tper-40n+3n} {0.3*vdd} {tper-40n+4n} {0.4*vdd} {tper-40n+5n} {0.5*vdd}
+ {tper-40n+6n} {0.6*vdd} {tper-40n+7n} {0.7*vdd} {tper-40n+8n} {0.8*vdd} {tper-40n+9n} {0.9*vdd} {tper-40n+10n} {vdd} {tper-40n+11n} {vdd} {tper-40n+12n} {vdd} {tper-40n+13n} {vdd}
+ {tper-40n+14n} {vdd} {tper-40n+15n} {vdd} {tper-40n+16n} {vdd} {tper-40n+17n} {vdd} {tper-40n+18n} {vdd} {tper-40n+19n} {vdd} {tper-40n+20n} {vdd} {tper-40n+21n} {vdd}
+ {tper-40n+22n} {vdd} {tper-40n+23n} {vdd} {tper-40n+24n} {vdd} {tper-40n+25n} {vdd} {tper-40n+26n} {vdd} {tper-40n+27n} {vdd} {tper-40n+28n} {vdd} {tper-40n+29n} {vdd}
+ {tper-40n+30n} {vdd} {tper-40n+31n} {vdd} {tper-40n+32n} {vdd} {tper-40n+33n} {vdd} {tper-40n+34n} {vdd} {tper-40n+35n} {vdd} {tper-40n+36n} {vdd} {tper-40n+37n} {vdd}
+ {tper-40n+38n} {vdd} {tper-40n+39n} {vdd} {tper} {vdd}) r=0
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
