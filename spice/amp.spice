* ==============================================================================
* amp.spice  chopped difference amplifier, gain 10
* ==============================================================================

.subckt amp INP INN OUTP OUTN VREF IBIAS CLK CHOP_EN STEP_ON VDD VSS

* bias and chopped first stage
xbias   IBIAS NBIAS PBIAS NCAS PCAS VDD VSS                             bias
xcore   SN SP G2P G2N OUTP OUTN CMC CMC CLK CHOP_EN NBIAS PBIAS NCAS PCAS VDD VSS  core

* second stage and its common mode
xstage2 G2P G2N OUTP OUTN PLG VDD VSS                                   stage2
xcmfb2  OUTP OUTN VREF PLG PBIAS NBIAS VDD VSS                          cmfb2

* gain-setting network and test step
xfbnet  INP INN SP SN OUTP OUTN VSS                                     fbnet
xstep   SP SN VREF STEP_ON VDD VSS                                      stepgen

.ends amp
