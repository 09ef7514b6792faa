* pewtersense margins bench: fc_stage saturation margins at 0 and 0.5 V output
* ==============================================================================
* margins.sp  fc_stage saturation margins, schematic only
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

  * saturation margins of the folded cascode, |vds| - |vdss| in mV
  foreach device xmt xm1 xm2 xmqp xmqn xmbp xmbn
    let sat_{$device}_mv = (abs(@n.xdut.xcore.xfc.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfc.{$device}.nsg13_lv_pmos[vdss]))*1e3
    print sat_{$device}_mv
  end
  foreach device xmsp xmsn xmcp xmcn xmkp xmkn
    let sat_{$device}_mv = (abs(@n.xdut.xcore.xfc.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xfc.{$device}.nsg13_lv_nmos[vdss]))*1e3
    print sat_{$device}_mv
  end
  let vin = vin + 0.05
end
.endc
.end
