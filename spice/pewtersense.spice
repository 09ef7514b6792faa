* ==============================================================================
* pewtersense.spice  top cell, amplifier and test controller
* ==============================================================================

.subckt pewtersense VDD VSS INP INN OUTP OUTN VREF IBIAS CLK RST_N TEST READ_OFF READ_ON

xamp  INP INN OUTP OUTN VREF IBIAS CLK CHOP_EN STEP_ON VDD VSS  amp
xctrl CLK RST_N TEST CHOP_EN STEP_ON READ_OFF READ_ON VDD VSS   controller

.ends pewtersense
