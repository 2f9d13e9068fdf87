* Timing logic as RTL in Icarus, between bridges, and the standard-cell buffers that drive its outputs

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt timing_bridge CLK RST_N ph1 ph2 bias_pulse hold
* One threshold, because a level between two thresholds reaches Icarus as X, and 0 to X to 1 is two
* rising edges to the counter.
aclkin [RST_N CLK] [rst_n_d clk_d] logic_in
.model logic_in adc_bridge(in_low=0.8 in_high=0.8 rise_delay=50p fall_delay=50p)

acore [rst_n_d clk_d] [hold_d bias_pulse_d ph2_d ph1_d] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/timing.vvp"]

* a flop of the standard cells driving a short wire has edges of about 0.5 ns
aout [hold_d bias_pulse_d ph2_d ph1_d] [hold bias_pulse ph2 ph1] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)
.ends timing_bridge

* The bridge's outputs are ideal levels at {vdd}, so each reaches the analog blocks through a buf_2
* of the kit on the channel's own supply, as the routed logic drives them, and the drivers see the
* supply's ripple and ramp.
.subckt timing_buffered VDD VSS CLK RST_N ph1 ph2 bias_pulse hold
xbridge CLK RST_N ph1_logic ph2_logic bias_pulse_logic hold_logic timing_bridge
xbuffer_ph1 ph1_logic VSS VSS VDD VDD ph1 sky130_fd_sc_hd__buf_2
xbuffer_ph2 ph2_logic VSS VSS VDD VDD ph2 sky130_fd_sc_hd__buf_2
xbuffer_bias_pulse bias_pulse_logic VSS VSS VDD VDD bias_pulse sky130_fd_sc_hd__buf_2
xbuffer_hold hold_logic VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_2
.ends timing_buffered
