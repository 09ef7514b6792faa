* pewtersense hold bench: ripple loop through a test-mode hold, OTA off balance
* ==============================================================================
* hold.sp  loop drift and ripple after resume, OTA offset current injected
* ==============================================================================

.include $ROOT/benches/chop_clock.spice
.include $ROOT/benches/logic_edge.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice

.param tramp    = 20u
.param tper     = 50u
.param duty     = 0.5
.param polarity = 1

* ------------------------------------------------------------------------------
* Test sequence
* ------------------------------------------------------------------------------
* Rising CLK edges fall at k tper - 40 ns (chop_clock). The controller's state
* changes on them and chop_en and step_on follow on the next falling edge,
* launched here at the falling edge's midpoint. HOLD starts at the rising edge
* of 250 us: HOLD 2 clocks, READ_OFF 2, STEP 2, READ_ON 2, EXIT 2, then RUN.
* The loop needs the first 250 us to settle from its start at VI = MD, since
* the nominal balance leaves 1.9 mV of ripple at 100 us (tt).
.param trise0   = {5*tper - 40n}
.param tlaunch  = {0.5*tper + 5n}
.param thold    = {trise0 + tlaunch}
.param tstep    = {trise0 + 4*tper + tlaunch}
.param tunstep  = {trise0 + 8*tper + tlaunch}
.param tresume  = {trise0 + 10*tper + tlaunch}

* ------------------------------------------------------------------------------
* OTA offset current
* ------------------------------------------------------------------------------
* The OTA's 3-sigma output offset current in the frozen phase: 1.48, 1.75 and
* 1.31 nA at tt, slow_cold and fast_hot, from the sensitivity of the output
* current to 1 mV on each gate (schematic op runs) and the kit's
* delvto sigma (0.275 mV for each 8/8 um Gm3 device, 0.975 mV for each
* 0.5/32 um mirror device). The pair alone gives 1.03, 1.23 and 0.92 nA. The
* largest is used at every corner. While chopping, the demodulator swaps the
* output drain every half period and the offset averages out, so the current
* flows only while the phases are frozen, from chop_en falling to rising.
.param iinj = 1.75n

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------
* The supply ramps so that the ripple loop's integrator starts balanced.
Vdd    vdd     0     pwl(0 0 {tramp} {vdd})
Ibias  vdd     ibias pwl(0 0 {tramp} 1u)
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100

* ------------------------------------------------------------------------------
* Clock, chop_en and step_on
* ------------------------------------------------------------------------------
Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty={duty}
Rclk   clk_s   clk     1k
Vchop  chop_a  0       {vdd}
Xchop1 chop_b  chop_a  logic_edge vdd={vdd} t={thold} dir=-1
Xchop2 chop_s  chop_b  logic_edge vdd={vdd} t={tresume}
Rchop  chop_s  chop_en 1k
Xstep1 step_a  0       logic_edge vdd={vdd} t={tstep}
Xstep2 step_s  step_a  logic_edge vdd={vdd} t={tunstep} dir=-1
Rstep  step_s  step_on 1k

* ------------------------------------------------------------------------------
* Inputs shorted at 0 V, loads, injection
* ------------------------------------------------------------------------------
Vin    in_s    0     0
Rinp   in_s    inp   10
Rinn   in_s    inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut inp inn outp outn vref ibias clk chop_en step_on vdd 0 amp

* Into VO of the drawn core, a net labelled in its layout
Iinj   0       xdut.xcore.xrrl_vo pwl(0 0 {thold} 0 {thold+10n} {polarity*iinj}
+                                 {tresume} {polarity*iinj} {tresume+10n} 0)

* The figures are means over whole periods, so the truncation tolerance is
* raised.
.options trtol=20

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xcore.xrrl_vi) v(xdut.xcore.xrrl_md)

* Current into VO, then out of it. Steps of up to 1 us between the edges gave
* the same step and drift as 200 ns steps (within 0.001 mV and 0.002 uV, tt).
set pass = 1
repeat 2
  if $pass = 2
    alterparam polarity = -1
    reset
  end
  tran 20n 900u 0 1u
  let vdiff = v(outp) - v(outn)
  let rrl_mv = (v(xdut.xcore.xrrl_vi) - v(xdut.xcore.xrrl_md))*1e3

  * windows: last clock of READ_OFF, first of READ_ON (as the step bench)
  let r0 = 250e-6 - 40e-9
  let off_from = r0 + 3*50e-6
  let off_to   = r0 + 4*50e-6
  let on_from  = r0 + 6*50e-6
  let on_to    = r0 + 7*50e-6

  * step, OUTN minus OUTP, step on minus step off
  meas tran voff avg vdiff from=$&off_from to=$&off_to
  meas tran von  avg vdiff from=$&on_from  to=$&on_to
  let step_mv = (voff - von)*1e3

  * Drift of the held correction VI - MD, input-referred with the step
  * bench's ratio (39.1 uV of input for each mV, op run at tt)
  meas tran rrl_off avg rrl_mv from=$&off_from to=$&off_to
  meas tran rrl_on  avg rrl_mv from=$&on_from  to=$&on_to
  let rrl_hold_drift_uv = (rrl_on - rrl_off)*39.1

  * ripple of the period before HOLD and of the two after chopping resumes,
  * phase A mean minus phase B mean (CLK high, phase B, first)
  let starts = vector(3)
  let starts[0] = r0 - 50e-6
  let starts[1] = r0 + 11*50e-6
  let starts[2] = r0 + 12*50e-6
  let ripple = vector(3)
  let k = 0
  while k < 3
    let t_b = starts[k]
    let t_a = t_b + 25e-6
    let t_e = t_b + 50e-6
    meas tran mean_b avg vdiff from=$&t_b to=$&t_a
    meas tran mean_a avg vdiff from=$&t_a to=$&t_e
    let ripple[k] = (mean_a - mean_b)*1e3
    let k = k + 1
  end
  let ripple_run_mv = ripple[0]
  let ripple_first_mv = ripple[1]
  let ripple_second_mv = ripple[2]
  let ripple_resume_mv = ripple[1]
  if abs(ripple[2]) > abs(ripple[1])
    let ripple_resume_mv = ripple[2]
  end

  print step_mv
  print rrl_off
  print rrl_on
  print rrl_hold_drift_uv
  print ripple_run_mv
  print ripple_first_mv
  print ripple_second_mv
  print ripple_resume_mv
  set pass = 2
end
.endc
.end
