* pewtersense margins bench: saturation margins of the analog blocks
* ==============================================================================
* margins.sp  saturation margins at 0 and 0.5 V output, 0 and 0.2 V common mode
* ==============================================================================

.include $ROOT/spice/core.spice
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
* Static controls
* ------------------------------------------------------------------------------
* CLK and CHOP_EN are held high because the ripple loop's integrator has no DC
* path while CHOP_EN is low. In phase B the sense is reset to VR, so the OTA
* sits balanced, and the hold switch joins VO to VI, which defines VI.
Vclk   clk_s   0     {vdd}
Rclk   clk_s   clk   1k
Vchop  chop_s  0     {vdd}
Rchop  chop_s  chop_en 1k
Vstep  step_s  0     0
Rstep  step_s  step_on 1k

* ------------------------------------------------------------------------------
* Inputs through the pin resistance, output loads
* ------------------------------------------------------------------------------
Vinp   inp_s   0     0
Rinp   inp_s   inp   10
Vinn   inn_s   0     0
Rinn   inn_s   inn   10
Cloadp outp    0     2p
Cloadn outn    0     2p

xdut inp inn outp outn vref ibias clk chop_en step_on vdd 0 amp

* ------------------------------------------------------------------------------
* Devices read
* ------------------------------------------------------------------------------
* Left out, because they are not meant to be saturated:
*   switches      chop_in MA1 MA2 MB1 MB2, chop_out MA1 MA2 MB1 MB2 MC1 to MC4,
*                 every device of chop_driver, rrl MSPB MSPH MSNB MSNH,
*                 MDA1 MDA2 MDB1 MDB2 MH MHM MHT MIP MIN
*   inner units   bias MREF2 MNP2 MNC1 to MNC8 MPC1 to MPC5 MPN1 to MPN5,
*                 fc_stage MSN2 MSP2 MCN2 MCP2 MUN1 to MUN3 MUP1 to MUP3,
*                 chop_out MR1 to MR3,
*                 rrl MR1 to MR3 MKP2 MKN2 MRD2
*   in triode     rrl MLP2 MLN2 MCD2, the lower halves of the self-cascoded
*                 loads and of their common-mode diode
* The top unit of each stack stands for the stack.
*
* Diodes are printed apart as diode_*_mv and left out of min_margin_mv:
*   bias MREF MPD, the tops of the PCAS and NCAS stacks MPC6 and MNC9,
*   chop_out MDR, cmfb1 MLA MLB MRN, cmfb2 M4 M5 M7, rrl MRD1 MCD MAP MAN
* A diode's vds equals its own gate voltage, so its figure reads the level
* of the diode and not headroom. In weak inversion at ff and 85 C it falls
* below the kit's vdss (MDR near 0.10 V) while its current stays within a
* few percent of the saturated value.

* ------------------------------------------------------------------------------
* rrl integrator forcing, open until the rrl reads
* ------------------------------------------------------------------------------
Vrlvi  rlvi    0     0
Rrlvi  rlvi    xdut.xcore.xrrl.vi 1e15
Vrlmd  rlmd    0     0
Rrlmd  rlmd    xdut.xcore.xrrl.md 1e15

.control
set num_threads=1
let min_margin_mv = 1e3

foreach cm 0 0.2
  foreach vd 0 0.05
    alter vinn dc = $cm
    let vp = $cm + $vd
    alter vinp dc = $&vp
    op
    let tag_out = $vd*10
    let vout_dc_mv = (v(outp) - v(outn))*1e3
    print vout_dc_mv

    * bias
    foreach dev xmnpc xmnp xmnq
      let m = (abs(@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vdss]))*1e3
      let bias_{$dev}_mv = m
      print bias_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end
    foreach dev xmpn6
      let m = (abs(@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vdss]))*1e3
      let bias_{$dev}_mv = m
      print bias_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end

    * fc_stage
    foreach dev xmt xm1 xm2 xmbn xmbp xmqn xmqp xmun4 xmup4
      let m = (abs(@n.xdut.xcore.xfc.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfc.{$dev}.nsg13_lv_pmos[vdss]))*1e3
      let fc_{$dev}_mv = m
      print fc_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end
    foreach dev xmkn xmkp xmsn xmsp xmcn xmcp
      let m = (abs(@n.xdut.xcore.xfc.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xfc.{$dev}.nsg13_lv_nmos[vdss]))*1e3
      let fc_{$dev}_mv = m
      print fc_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end

    * chop_out level-shift sinks and their reference source
    foreach dev xmdp xmdn
      let m = (abs(@n.xdut.xcore.xchopout.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xchopout.{$dev}.nsg13_lv_nmos[vdss]))*1e3
      let chopout_{$dev}_mv = m
      print chopout_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end
    foreach dev xmr4
      let m = (abs(@n.xdut.xcore.xchopout.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xchopout.{$dev}.nsg13_lv_pmos[vdss]))*1e3
      let chopout_{$dev}_mv = m
      print chopout_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end

    * cmfb1
    foreach dev xmt xma xmb xmrp
      let m = (abs(@n.xdut.xcore.xcmfb.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xcmfb.{$dev}.nsg13_lv_pmos[vdss]))*1e3
      let cmfb1_{$dev}_mv = m
      print cmfb1_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end

    * stage2
    foreach dev xm1 xm2
      let m = (abs(@n.xdut.xstage2.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xstage2.{$dev}.nsg13_lv_nmos[vdss]))*1e3
      let stage2_{$dev}_mv = m
      print stage2_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end
    foreach dev xm3 xm4
      let m = (abs(@n.xdut.xstage2.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xstage2.{$dev}.nsg13_lv_pmos[vdss]))*1e3
      let stage2_{$dev}_mv = m
      print stage2_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end

    * cmfb2
    foreach dev xm1 xm2 xm3
      let m = (abs(@n.xdut.xcmfb2.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcmfb2.{$dev}.nsg13_lv_pmos[vdss]))*1e3
      let cmfb2_{$dev}_mv = m
      print cmfb2_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end
    foreach dev xm6
      let m = (abs(@n.xdut.xcmfb2.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcmfb2.{$dev}.nsg13_lv_nmos[vdss]))*1e3
      let cmfb2_{$dev}_mv = m
      print cmfb2_{$dev}_mv
      if m < min_margin_mv
        let min_margin_mv = m
      end
    end

    * rrl, with the integrator where the loop can leave it: VI at MD and VI
    * 26 mV above and below MD, a 3-sigma correction (25.0 to 26.1 mV over the
    * three corners), about the common mode of VI and MD
    let rrl_cm = (v(xdut.xcore.xrrl.vi) + v(xdut.xcore.xrrl.md))/2
    set rrl_cm_v = "$&rrl_cm"
    foreach corr 0 0.026 -0.026
      let vi_forced = $rrl_cm_v + ($corr)/2
      let md_forced = $rrl_cm_v - ($corr)/2
      alter vrlvi dc = $&vi_forced
      alter vrlmd dc = $&md_forced
      alter rrlvi = 1
      alter rrlmd = 1
      op
      let rrl_vi_md_mv = (v(xdut.xcore.xrrl.vi) - v(xdut.xcore.xrrl.md))*1e3
      print rrl_vi_md_mv
      foreach dev xmr4 xmlap xmlan xmt3 xm3p xm3n xmtc xmca xmcb xmcr1 xmcr2 xmt4 xm4i xm4r
        let m = (abs(@n.xdut.xcore.xrrl.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xrrl.{$dev}.nsg13_lv_pmos[vdss]))*1e3
        let rrl_{$dev}_mv = m
        print rrl_{$dev}_mv
        if m < min_margin_mv
          let min_margin_mv = m
        end
      end
      foreach dev xmlp xmln xmkp1 xmkn1
        let m = (abs(@n.xdut.xcore.xrrl.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xrrl.{$dev}.nsg13_lv_nmos[vdss]))*1e3
        let rrl_{$dev}_mv = m
        print rrl_{$dev}_mv
        if m < min_margin_mv
          let min_margin_mv = m
        end
      end

      * diodes, printed apart: VR, the loads' common-mode diode and the
      * sense amplifiers, which CLK high holds in their reset
      foreach dev xmrd1 xmcd xmap xman
        let diode_rrl_{$dev}_mv = (abs(@n.xdut.xcore.xrrl.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xrrl.{$dev}.nsg13_lv_nmos[vdss]))*1e3
        print diode_rrl_{$dev}_mv
      end
    end

    * diodes, judged by no row
    foreach dev xmref xmnc9
      let diode_bias_{$dev}_mv = (abs(@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.{$dev}.nsg13_lv_nmos[vdss]))*1e3
      print diode_bias_{$dev}_mv
    end
    foreach dev xmpd xmpc6
      let diode_bias_{$dev}_mv = (abs(@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.{$dev}.nsg13_lv_pmos[vdss]))*1e3
      print diode_bias_{$dev}_mv
    end
    let diode_chopout_xmdr_mv = (abs(@n.xdut.xcore.xchopout.xmdr.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xchopout.xmdr.nsg13_lv_nmos[vdss]))*1e3
    print diode_chopout_xmdr_mv
    foreach dev xmla xmlb xmrn
      let diode_cmfb1_{$dev}_mv = (abs(@n.xdut.xcore.xcmfb.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcmfb.{$dev}.nsg13_lv_nmos[vdss]))*1e3
      print diode_cmfb1_{$dev}_mv
    end
    foreach dev xm4 xm5
      let diode_cmfb2_{$dev}_mv = (abs(@n.xdut.xcmfb2.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcmfb2.{$dev}.nsg13_lv_nmos[vdss]))*1e3
      print diode_cmfb2_{$dev}_mv
    end
    let diode_cmfb2_xm7_mv = (abs(@n.xdut.xcmfb2.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcmfb2.xm7.nsg13_lv_pmos[vdss]))*1e3
    print diode_cmfb2_xm7_mv
    alter rrlvi = 1e15
    alter rrlmd = 1e15
  end
end

print min_margin_mv
.endc
.end
