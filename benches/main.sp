* pewtersense main bench: whole circuit from a supply ramp, 25 mV input
* ==============================================================================
* main.sp  whole circuit, start-up, output and supply current
* ==============================================================================

.include $ROOT/spice/core.spice
.include $ROOT/spice/amp.spice
.include $ROOT/spice/controller_cosim.spice
.include $ROOT/spice/pewtersense.spice

.param tramp = 20u
.param tper  = 50u
.param tedge = 10n

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------
Vdd    vdd     0     pwl(0 0 {tramp} {vdd})
Ibias  vdd     ibias pwl(0 0 {tramp} 1u)
Cbias  ibias   0     1p
Vref   vref_s  0     0.40
Rref   vref_s  vref  100

* ------------------------------------------------------------------------------
* Clock, reset and test request
* ------------------------------------------------------------------------------
* Each 10 ns edge and the 30 ns after it carry a breakpoint every 1 ns. The
* kit's OSDI transistors restart Newton from a rejected solution, and a long
* rejected step across a chop_driver transition sends that restart to NaN
* (see the time-step note). The waveform is the same 10 ns ramp as a pulse.
Vclk   clk_s   0     pwl(
+ 0 0 {1n} {0.1*vdd} {2n} {0.2*vdd} {3n} {0.3*vdd} {4n} {0.4*vdd} {5n} {0.5*vdd} {6n} {0.6*vdd} {7n} {0.7*vdd}
+ {8n} {0.8*vdd} {9n} {0.9*vdd} {10n} {vdd} {11n} {vdd} {12n} {vdd} {13n} {vdd} {14n} {vdd} {15n} {vdd}
+ {16n} {vdd} {17n} {vdd} {18n} {vdd} {19n} {vdd} {20n} {vdd} {21n} {vdd} {22n} {vdd} {23n} {vdd}
+ {24n} {vdd} {25n} {vdd} {26n} {vdd} {27n} {vdd} {28n} {vdd} {29n} {vdd} {30n} {vdd} {31n} {vdd}
+ {32n} {vdd} {33n} {vdd} {34n} {vdd} {35n} {vdd} {36n} {vdd} {37n} {vdd} {38n} {vdd} {39n} {vdd}
+ {40n} {vdd} {tper/2+1n} {0.9*vdd} {tper/2+2n} {0.8*vdd} {tper/2+3n} {0.7*vdd} {tper/2+4n} {0.6*vdd} {tper/2+5n} {0.5*vdd} {tper/2+6n} {0.4*vdd} {tper/2+7n} {0.3*vdd}
+ {tper/2+8n} {0.2*vdd} {tper/2+9n} {0.1*vdd} {tper/2+10n} 0 {tper/2+11n} 0 {tper/2+12n} 0 {tper/2+13n} 0 {tper/2+14n} 0 {tper/2+15n} 0
+ {tper/2+16n} 0 {tper/2+17n} 0 {tper/2+18n} 0 {tper/2+19n} 0 {tper/2+20n} 0 {tper/2+21n} 0 {tper/2+22n} 0 {tper/2+23n} 0
+ {tper/2+24n} 0 {tper/2+25n} 0 {tper/2+26n} 0 {tper/2+27n} 0 {tper/2+28n} 0 {tper/2+29n} 0 {tper/2+30n} 0 {tper/2+31n} 0
+ {tper/2+32n} 0 {tper/2+33n} 0 {tper/2+34n} 0 {tper/2+35n} 0 {tper/2+36n} 0 {tper/2+37n} 0 {tper/2+38n} 0 {tper/2+39n} 0
+ {tper/2+40n} 0 {tper} 0) r=0
Rclk   clk_s   clk   1k
Vrst   rst_s   0     pwl(0 0 30u 0 {30u+tedge} {vdd})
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

.control
set num_threads=1
save v(outp) v(outn) i(vdd)
tran 20n 500u 0 200n
let vdiff = v(outp) - v(outn)

* settled output and supply over four whole chop periods
meas tran vout_avg avg vdiff from=300u to=500u
meas tran idd_avg  avg i(vdd)       from=300u to=500u
let vout_mv = vout_avg*1e3
let idd_ua  = -idd_avg*1e6
print vout_mv idd_ua

* start-up: end of the last whole chop period whose mean lies outside 1 %
let tol = 0.01*abs(vout_avg)
let tstart = 0
let period = 0
while period < 10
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
.endc
.end
