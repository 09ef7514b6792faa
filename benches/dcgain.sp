* pewtersense dcgain bench: open-loop gain at 0 and 0.5 V output
* ==============================================================================
* dcgain.sp  opamp gain inside the closed loop, choppers static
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
* Differential AC drive at 0 V input common mode
* ------------------------------------------------------------------------------
Vinp   inp_s   0     dc 0 ac 0.5
Rinp   inp_s   inp   10
Vinn   inn_s   0     dc 0 ac -0.5
Rinn   inn_s   inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut inp inn outp outn vref ibias clk chop_en step_on vdd 0 amp

.control
set num_threads=1
let vin = 0
while vin < 0.06
  alter vinp dc = $&vin
  op
  let vout_dc_mv = (v(outp) - v(outn))*1e3
  print vout_dc_mv

  ac lin 1 1 1
  let aol = mag(v(outp,outn)/(v(xdut.sn) - v(xdut.sp)))
  let aol_db = db(aol)
  print aol_db
  let vin = vin + 0.05
end
.endc
.end
