* ==============================================================================
* edge_steps.spice  finer time steps through each clock edge
* ==============================================================================

* A 0 V source whose PWL points give a breakpoint every 0.1 ns from 2 to 9 ns
* into each CLK edge of chop_clock, where the controller's cells switch. It
* drives nothing.
.subckt edge_steps tper=50u duty=0.5
Vsteps steps   0     pwl(
+ 0 0 {duty*tper-40n+2.1n} 0 {duty*tper-40n+2.2n} 0 {duty*tper-40n+2.3n} 0 {duty*tper-40n+2.4n} 0 {duty*tper-40n+2.5n} 0 {duty*tper-40n+2.6n} 0 {duty*tper-40n+2.7n} 0
+ {duty*tper-40n+2.8n} 0 {duty*tper-40n+2.9n} 0 {duty*tper-40n+3.0n} 0 {duty*tper-40n+3.1n} 0 {duty*tper-40n+3.2n} 0 {duty*tper-40n+3.3n} 0 {duty*tper-40n+3.4n} 0 {duty*tper-40n+3.5n} 0
+ {duty*tper-40n+3.6n} 0 {duty*tper-40n+3.7n} 0 {duty*tper-40n+3.8n} 0 {duty*tper-40n+3.9n} 0 {duty*tper-40n+4.0n} 0 {duty*tper-40n+4.1n} 0 {duty*tper-40n+4.2n} 0 {duty*tper-40n+4.3n} 0
+ {duty*tper-40n+4.4n} 0 {duty*tper-40n+4.5n} 0 {duty*tper-40n+4.6n} 0 {duty*tper-40n+4.7n} 0 {duty*tper-40n+4.8n} 0 {duty*tper-40n+4.9n} 0 {duty*tper-40n+5.0n} 0 {duty*tper-40n+5.1n} 0
+ {duty*tper-40n+5.2n} 0 {duty*tper-40n+5.3n} 0 {duty*tper-40n+5.4n} 0 {duty*tper-40n+5.5n} 0 {duty*tper-40n+5.6n} 0 {duty*tper-40n+5.7n} 0 {duty*tper-40n+5.8n} 0 {duty*tper-40n+5.9n} 0
+ {duty*tper-40n+6.0n} 0 {duty*tper-40n+6.1n} 0 {duty*tper-40n+6.2n} 0 {duty*tper-40n+6.3n} 0 {duty*tper-40n+6.4n} 0 {duty*tper-40n+6.5n} 0 {duty*tper-40n+6.6n} 0 {duty*tper-40n+6.7n} 0
+ {duty*tper-40n+6.8n} 0 {duty*tper-40n+6.9n} 0 {duty*tper-40n+7.0n} 0 {duty*tper-40n+7.1n} 0 {duty*tper-40n+7.2n} 0 {duty*tper-40n+7.3n} 0 {duty*tper-40n+7.4n} 0 {duty*tper-40n+7.5n} 0
+ {duty*tper-40n+7.6n} 0 {duty*tper-40n+7.7n} 0 {duty*tper-40n+7.8n} 0 {duty*tper-40n+7.9n} 0 {duty*tper-40n+8.0n} 0 {duty*tper-40n+8.1n} 0 {duty*tper-40n+8.2n} 0 {duty*tper-40n+8.3n} 0
+ {duty*tper-40n+8.4n} 0 {duty*tper-40n+8.5n} 0 {duty*tper-40n+8.6n} 0 {duty*tper-40n+8.7n} 0 {duty*tper-40n+8.8n} 0 {duty*tper-40n+8.9n} 0 {duty*tper-40n+9.0n} 0 {tper-40n+2.1n} 0
+ {tper-40n+2.2n} 0 {tper-40n+2.3n} 0 {tper-40n+2.4n} 0 {tper-40n+2.5n} 0 {tper-40n+2.6n} 0 {tper-40n+2.7n} 0 {tper-40n+2.8n} 0 {tper-40n+2.9n} 0
+ {tper-40n+3.0n} 0 {tper-40n+3.1n} 0 {tper-40n+3.2n} 0 {tper-40n+3.3n} 0 {tper-40n+3.4n} 0 {tper-40n+3.5n} 0 {tper-40n+3.6n} 0 {tper-40n+3.7n} 0
+ {tper-40n+3.8n} 0 {tper-40n+3.9n} 0 {tper-40n+4.0n} 0 {tper-40n+4.1n} 0 {tper-40n+4.2n} 0 {tper-40n+4.3n} 0 {tper-40n+4.4n} 0 {tper-40n+4.5n} 0
+ {tper-40n+4.6n} 0 {tper-40n+4.7n} 0 {tper-40n+4.8n} 0 {tper-40n+4.9n} 0 {tper-40n+5.0n} 0 {tper-40n+5.1n} 0 {tper-40n+5.2n} 0 {tper-40n+5.3n} 0
+ {tper-40n+5.4n} 0 {tper-40n+5.5n} 0 {tper-40n+5.6n} 0 {tper-40n+5.7n} 0 {tper-40n+5.8n} 0 {tper-40n+5.9n} 0 {tper-40n+6.0n} 0 {tper-40n+6.1n} 0
+ {tper-40n+6.2n} 0 {tper-40n+6.3n} 0 {tper-40n+6.4n} 0 {tper-40n+6.5n} 0 {tper-40n+6.6n} 0 {tper-40n+6.7n} 0 {tper-40n+6.8n} 0 {tper-40n+6.9n} 0
+ {tper-40n+7.0n} 0 {tper-40n+7.1n} 0 {tper-40n+7.2n} 0 {tper-40n+7.3n} 0 {tper-40n+7.4n} 0 {tper-40n+7.5n} 0 {tper-40n+7.6n} 0 {tper-40n+7.7n} 0
+ {tper-40n+7.8n} 0 {tper-40n+7.9n} 0 {tper-40n+8.0n} 0 {tper-40n+8.1n} 0 {tper-40n+8.2n} 0 {tper-40n+8.3n} 0 {tper-40n+8.4n} 0 {tper-40n+8.5n} 0
+ {tper-40n+8.6n} 0 {tper-40n+8.7n} 0 {tper-40n+8.8n} 0 {tper-40n+8.9n} 0 {tper-40n+9.0n} 0 {tper} 0) r=0
.ends edge_steps
