* pewtersense main bench: whole circuit from a supply ramp, 25 mV input
* ==============================================================================
* main.sp  whole circuit, start-up, output and supply current
* ==============================================================================

.include $ROOT/benches/chop_clock.spice
.include $ROOT/benches/logic_edge.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/build/controller/controller.spice
.include $ROOT/spice/pewtersense.spice

.param tramp = 20u
.param tper  = 50u

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------
* A breakpoint every 50 ns through the ramp keeps every step short while the
* controller wakes up. Until about 0.42 V its nodes hang near mid-rail on
* leakage and then resolve all at once, and a long step across that, once
* rejected, restarts from a state that sends the kit's transistor models to NaN.
Vdd    vdd_r   0     pwl(0 0 {tramp} {vdd})
Vtick  vdd     vdd_r pulse(0 0 0 50n 50n 50n 200n {tramp/200n})
Ibias  vdd     ibias pwl(0 0 {tramp} 1u)
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100

* ------------------------------------------------------------------------------
* Clock, reset and test request
* ------------------------------------------------------------------------------
Xclk   clk_s   chop_clock vdd={vdd} tper={tper} duty=0.5
Rclk   clk_s   clk   1k
Xrst   rst_s   0     logic_edge vdd={vdd} t=30u
Rrst   rst_s   rst_n 1k
Vtest  test_s  0     0
Rtest  test_s  test  1k

* ------------------------------------------------------------------------------
* Shunt inputs and output loads
* ------------------------------------------------------------------------------
Vinp   inp_s   0     25m
Rinp   inp_s   inp   10
Vinn   inn_s   0     0
Rinn   inn_s   inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut vdd 0 inp inn outp outn vref ibias clk rst_n test read_off read_on pewtersense

* The figures are means over whole periods, so the truncation tolerance is
* raised and the step bounded at 500 ns.
.options trtol=20

.control
set num_threads=1
save v(outp) v(outn) i(vdd)
tran 50n 400u 0 500n
let vdiff = v(outp) - v(outn)

* settled output and supply over two whole chop periods
meas tran vout_avg avg vdiff from=300u to=400u
meas tran idd_avg  avg i(vdd)       from=300u to=400u
let vout_mv = vout_avg*1e3
let idd_ua  = -idd_avg*1e6
print vout_mv idd_ua

* start-up: end of the last whole chop period whose mean lies outside 1 %
let tol = 0.01*abs(vout_avg)
let tstart = 0
let period = 0
while period < 8
  let t1 = period*50e-6
  let t2 = t1 + 50e-6
  meas tran vper avg vdiff from=$&t1 to=$&t2
  if abs(vper - vout_avg) > tol
    let tstart = t2
  end
  let period = period + 1
end
let startup_us = tstart*1e6
print startup_us

* output common mode, recorded only: its change from 300-350 us to the last period
let vocm = (v(outp) + v(outn))/2
meas tran vocm_mid  avg vocm from=300u to=350u
meas tran vocm_last avg vocm from=350u to=400u
let vocm_mv       = vocm_last*1e3
let vocm_drift_mv = (vocm_mid - vocm_last)*1e3
print vocm_mv vocm_drift_mv
.endc
.end
