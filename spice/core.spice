* ------------------------------------------------------------
* core.spice  chopped first stage with its CMFB
* ------------------------------------------------------------

* CMC and CMC_FB are joined one level up, so that a testbench can open the
* cmfb1 loop between them once the core is extracted.
.subckt core VIP VIM G2P G2N OUTP OUTN CMC CMC_FB CLK CHOP_EN NBIAS PBIAS NCAS PCAS VDD VSS

* phases
xdriver  CLK CHOP_EN PHA PHB PHA_N PHB_N VDD VSS     chop_driver

* input chopper, VIP reaches XP in phase A
xchopin  VIP VIM XP XN PHA PHB VDD VSS               chop_in

* folded cascode
xfc      XP XN FP FN FOLDP FOLDN CMC_FB NBIAS PBIAS NCAS PCAS VDD VSS fc_stage

* output chopper and level shift
xchopout FP FN G2P G2N PHA PHB PHA_N PHB_N PBIAS VDD VSS chop_out

* common-mode feedback at the stage2 gates
xcmfb    G2P G2N CMC PBIAS NBIAS VDD VSS             cmfb1

* ripple-reduction loop, sensing the outputs, into the folding nodes
xrrl     OUTP OUTN FOLDP FOLDN PHA PHB CHOP_EN NBIAS PBIAS VDD VSS rrl

.ends core
