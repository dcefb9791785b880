* ============================================================================
* sequencer.spice  co-simulated sequencer with kit output buffers
* ============================================================================

.subckt sequencer clk en run reset resetb ready vdd vss

* ----------------------------------------------------------------------------
* Logic in Icarus
* ----------------------------------------------------------------------------

* Threshold and high level follow vdd because the automatic bridges assume
* 3.3 V, and at 1.62 V clk and en would then never cross.
ainputs  [clk en] [clk_d en_d] sequencer_input
alogic   [clk_d en_d] [run_d reset_d ready_d] sequencer_logic
aoutputs [run_d reset_d ready_d] [run_a reset_a ready_a] sequencer_output

.model sequencer_input adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                                  rise_delay=10p fall_delay=10p)

* delay stands for a sky130_fd_sc_hd flop's clock to output at tt
.model sequencer_logic d_cosim (simulation="ivlng"
+                               sim_args=["$ROOT/build/sequencer.vvp"]
+                               delay=400p)

* An unknown output sits at mid-rail so that a bench can see it.
.model sequencer_output dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                                   input_load=1f t_rise=200p t_fall=200p)

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

xrun    run_a   vss vss vdd vdd run    sky130_fd_sc_hd__buf_2   $ clkgen gating input only
xreset  reset_a vss vss vdd vdd reset  sky130_fd_sc_hd__buf_4   $ nfet gates of four reset switches
xresetb reset_a vss vss vdd vdd resetb sky130_fd_sc_hd__inv_4   $ pfet gates of the same switches
xready  ready_a vss vss vdd vdd ready  sky130_fd_sc_hd__buf_2   $ one digital input off the IP

.ends sequencer
