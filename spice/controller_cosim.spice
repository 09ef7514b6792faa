* =============================================================================
* controller_cosim.spice  controller co-simulated in Icarus through d_cosim
* =============================================================================

.subckt controller_cosim CLK RST_N TEST CHOP_EN STEP_ON READ_OFF READ_ON VDD VSS

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* Every bridge has its delay and edges set here, because XSPICE otherwise
* assumes 1 ns.
abridge_in [%vd(CLK VSS) %vd(RST_N VSS) %vd(TEST VSS)] [clk_d rst_n_d test_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
* The first name of each vector is its most significant bit. $ROOT is the
* project root, substituted by the sign-off tool when a deck is run.
adut [clk_d rst_n_d test_d] [chop_en_d step_on_d read_off_d read_on_d] logic_model
.model logic_model d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/cosim/controller_cosim.vvp"]

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
abridge_out [chop_en_d step_on_d read_off_d read_on_d] [CHOP_EN STEP_ON READ_OFF READ_ON] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=10n t_fall=10n

.ends controller_cosim
