* pewtersense stage2 term bench: driver mismatch referred to the input
* ==============================================================================
* stage2_term.sp  input shift for 1 mV on one stage2 driver gate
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
* Choppers held in one phase with CHOP_EN high, as in the margins bench, so
* the ripple loop's integrator has a DC path and adds a fixed current only.
Vclk   clk_s   0     {vdd}
Rclk   clk_s   clk   1k
Vchop  chop_s  0     {vdd}
Rchop  chop_s  chop_en 1k
Vstep  step_s  0     0
Rstep  step_s  step_on 1k

* ------------------------------------------------------------------------------
* Inputs shorted at 0 V, output loads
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

* The shift is about 10 uV at the outputs, under the deck's reltol of 1e-4 of
* 0.4 V, so both points are solved to 1e-6 and read as a +-1 mV difference.
option reltol=1e-6 vntol=1e-9

* 1 mV in series with M1's gate, each sign
* The kit's PSP instance takes delvto as a shift of its flat-band voltage.
* Source and bulk both sit at VSS, so a delvto of -1 mV acts exactly as a
* +1 mV source in series with the gate.
alter @n.xdut.xstage2.xm1.nsg13_lv_nmos[delvto] = 1e-3
op
let vo_minus = v(outp) - v(outn)
set vo_minus_text = $&vo_minus
alter @n.xdut.xstage2.xm1.nsg13_lv_nmos[delvto] = -1e-3
op
let stage2_shift_uv = (v(outp) - v(outn) - $vo_minus_text)/2/10*1e6
print stage2_shift_uv

* pair sigma from the drivers' areas
* delvto sigma is 3.9 mV um over sqrt(W L), the kit's
* sg13g2_lv_nmos_delvto_mm in sg13g2_moslv_mismatch.lib. The factuo, dw and
* dl terms add well under 1 % in quadrature at these sizes and are left out.
let area_m1 = @n.xdut.xstage2.xm1.nsg13_lv_nmos[w]*@n.xdut.xstage2.xm1.nsg13_lv_nmos[l]*1e12
let area_m2 = @n.xdut.xstage2.xm2.nsg13_lv_nmos[w]*@n.xdut.xstage2.xm2.nsg13_lv_nmos[l]*1e12
let stage2_area_um2 = area_m1
let stage2_sigma_mv = 3.9*sqrt(1/area_m1 + 1/area_m2)
let stage2_term_uv = 3*abs(stage2_shift_uv)*stage2_sigma_mv
print stage2_area_um2 stage2_sigma_mv stage2_term_uv
.endc
.end
