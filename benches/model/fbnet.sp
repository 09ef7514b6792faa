* pewtersense model feedback deck: R2/R1, feedback factor and step ratio
* ==============================================================================
* fbnet.sp  fbnet and stepgen alone, summing nodes open
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------------------------
* Supply, reference and step control
* ------------------------------------------------------------------------------
Vdd    vdd     0     {vdd}
Vref   vref_s  0     0.40
Rref   vref_s  vref  100
Vstep  step_s  0     0
Rstep  step_s  step_on 1k

* ------------------------------------------------------------------------------
* Inputs and outputs held near their working levels
* ------------------------------------------------------------------------------
Vinp   inp     0     0
Vinn   inn     0     0
Voutp  outp    0     0.40
Voutn  outn    0     0.40

xfbnet   inp inn sp sn outp outn 0      fbnet
xstep    sp sn vref step_on vdd 0       stepgen

.control
set num_threads=1

* reference point, then one source moved at a time
op
let sum_ref = v(sn) - v(sp)
alter vinp dc = 5m
alter vinn dc = -5m
op
let alpha_vv = (v(sn) - v(sp) - op1.sum_ref)/10m
print alpha_vv
alter vinp dc = 0
alter vinn dc = 0
alter voutn dc = 0.45
alter voutp dc = 0.35
op
let beta_vv = (v(sn) - v(sp) - op1.sum_ref)/0.1
print beta_vv
alter voutn dc = 0.40
alter voutp dc = 0.40
let step_level = v(vdd)
alter vstep dc = $&step_level
op
let gamma_vv = (v(sn) - v(sp) - op1.sum_ref)/v(vref)
print gamma_vv
.endc
.end
