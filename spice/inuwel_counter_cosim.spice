* Counter RTL through d_cosim

.subckt inuwel_counter clk rst_n start shift ro_n ro_p pd osc_en sdo done sync_n sync_p ro_off ro_hold vdd vss
* inputs to logic
ainputs [clk rst_n start shift ro_n ro_p pd] [clk_d rst_n_d start_d shift_d ro_n_d ro_p_d pd_d] counter_adc
.model counter_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2p fall_delay=2p

* ring clock pins of the synthesised counter
xsync_n1 sync_n1 ro_n vss vdd vdd vss sg13g2_dfrbpq_1
xsync_n2 sync_n2 ro_n vss vdd vdd vss sg13g2_dfrbpq_1
xgate_n gated_n ro_n vss vdd vss sg13g2_lgcp_1
xsync_p1 sync_p1 ro_p vss vdd vdd vss sg13g2_dfrbpq_1
xsync_p2 sync_p2 ro_p vss vdd vdd vss sg13g2_dfrbpq_1
xgate_p gated_p ro_p vss vdd vss sg13g2_lgcp_1

* counter in Icarus
* Delay the outputs by 30 ps, so that a step rejected after an output change never backs up
* past an input that Icarus has already taken (the shim then prints a time reversal error).
acounter [clk_d rst_n_d start_d shift_d ro_n_d ro_p_d pd_d] [osc_en_d sdo_d done_d sync_n_d sync_p_d ro_off_d ro_hold_d] counter_rtl
.model counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/inuwel_counter.vvp"] delay=30p

* outputs through kit buffers
aoutputs [osc_en_d sdo_d done_d sync_n_d sync_p_d ro_off_d ro_hold_d] [osc_en_a sdo_a done_a sync_n_a sync_p_a ro_off_a ro_hold_a] counter_dac
.model counter_dac dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
xosc_en osc_en osc_en_a vdd vss sg13g2_buf_1
xsdo sdo sdo_a vdd vss sg13g2_buf_1
xdone done done_a vdd vss sg13g2_buf_1
xsync_n sync_n sync_n_a vdd vss sg13g2_buf_1
xsync_p sync_p sync_p_a vdd vss sg13g2_buf_1
xro_off ro_off ro_off_a vdd vss sg13g2_buf_1
xro_hold ro_hold ro_hold_a vdd vss sg13g2_buf_1
.ends
